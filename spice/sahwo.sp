* Sahwo top level: line, core, bias, ladder, tuning control and buffer
* Offsets come from ladder taps k/68 of VDD (17.6 mV a step at 1.2 V). The band taps
* are ladder taps 25 to 56, so BAND = 0 selects t25 and BAND = 31 selects t56.
*   coarse offsets   OC1 t28   OC2 t42   OC3 t54   OC4 VDD   OC5 VDD
*   fine offsets     OF1 t34   OF2 to OF5 VDD


.subckt sahwo VDD VSS IREF VTUNE EN RNG BAND4 BAND3 BAND2 BAND1 BAND0 LOP LON
xline VDD VSS p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 sahwo_line
xcore VSS vc VTUNE eni vbn t28 t42 t54 VDD VDD t34 VDD VDD VDD VDD
+ p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 sahwo_core
xbias VDD VSS IREF vbn sahwo_bias
xladder VDD VSS
+ t67 t66 t65 t64 t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 sahwo_ladder
xtune VDD VSS VTUNE RNG EN BAND4 BAND3 BAND2 BAND1 BAND0
+ t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25
+ vc eni sahwo_tune
xbuffer VDD VSS p0 n0 LOP LON eni vbn sahwo_buffer
.ends sahwo
