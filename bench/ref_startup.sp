Sahwo reference start-up: power-up, brown-out and a 1 ms ramp, with and without an offset at the core amplifier
* The reference has no EN input and stays on while EN is low, so only the supply can restart it.
* VDD rises in 10 us, falls at 1 ms, stays off for 100 us and rises again (the brown-out).
* VSLOW rises from zero in 1 ms (a cold power-up with a slow supply).
* ref_startup.py writes offset_cells.spice: sahwo_ref with a source in series with MI2's gate,
* and a sahwo_ladder that holds it. Each supply feeds one copy with +offset and one with -offset.
.include offset_cells.spice
.param ramp=10u slow_ramp=1m offset=0.01

* SUPPLIES AND REFERENCE
VDD vdd 0 pwl(0 0 {ramp} {vdd} 1m {vdd} {1m+ramp} 0 1.11m 0 {1.11m+ramp} {vdd})
VREF vref 0 pwl(0 0 {ramp} {vdd} 1m {vdd} {1m+ramp} 0 1.11m 0 {1.11m+ramp} {vdd})
VOFF vdd_offset 0 pwl(0 0 {ramp} {vdd} 1m {vdd} {1m+ramp} 0 1.11m 0 {1.11m+ramp} {vdd})
VSLOW vdd_slow 0 pwl(0 0 {slow_ramp} {vdd})
IREF vref iref 100u
xbias vdd 0 iref vbn sahwo_bias

* LADDER WITH ITS REFERENCE
xladder vdd 0 vbn t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vob vom sahwo_ladder

* COLD POWER-UP ON A 1 MS RAMP
xslow vdd_slow 0 vbn s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 vob_slow vom_slow sahwo_ladder

* OFFSET COPIES
xplus vdd_offset 0 vbn p31 p30 p29 p28 p27 p26 p25 p24 p23 p22 p21 p20 p19 p18 p17 p16
+ p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 vob_plus vom_plus sahwo_ladder_offset offset={offset}
xminus vdd_offset 0 vbn m31 m30 m29 m28 m27 m26 m25 m24 m23 m22 m21 m20 m19 m18 m17 m16
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 vob_minus vom_minus sahwo_ladder_offset offset={-offset}
xslow_plus vdd_slow 0 vbn q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vob_slow_plus vom_slow_plus sahwo_ladder_offset offset={offset}
xslow_minus vdd_slow 0 vbn n31 n30 n29 n28 n27 n26 n25 n24 n23 n22 n21 n20 n19 n18 n17 n16
+ n15 n14 n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0 vob_slow_minus vom_slow_minus sahwo_ladder_offset offset={-offset}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2.2e-3
tran 1u $tstop 0 2u
echo $tstop > stop
wrdata ref_startup.txt v(vdd) i(vdd) v(vob) v(vom) v(t0) v(t31) v(vdd_slow) v(vob_slow) v(vom_slow) v(s0) v(s31)
+ v(vob_plus) v(vob_minus) v(vob_slow_plus) v(vob_slow_minus)
.endc
.end
