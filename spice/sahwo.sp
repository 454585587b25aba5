* Sahwo top level: line, core, bias, ladder, tuning control and buffer
* Each varactor group's channel sits on VSS or on VOB (0.683 V, held by the ladder's bandgap
* reference, sahwo_ref). VOM, half of VOB, still reaches the core's port, but no group sits on it.
* The 32 band taps come from a string carrying the reference's current above an lv nMOS replica,
* so they follow the varactors' threshold. BAND = 0 selects the lowest tap (highest frequency)
* and BAND = 31 the highest.

.subckt sahwo VDD VSS IREF VTUNE EN RNG BAND4 BAND3 BAND2 BAND1 BAND0 LOP LON
xline VDD VSS p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 sahwo_line
xcore VSS vc VTUNE eni vbn vob vom
+ p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 sahwo_core
xbias VDD VSS IREF vbn sahwo_bias
xladder VDD VSS vbn
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vob vom sahwo_ladder
xtune VDD VSS VTUNE RNG EN BAND4 BAND3 BAND2 BAND1 BAND0
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vc eni vom sahwo_tune
xbuffer VDD VSS p0 n0 LOP LON eni vbn sahwo_buffer
.ends sahwo
