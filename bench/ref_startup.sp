Sahwo reference start-up, two supply ramps from zero
* The reference inside the ladder has no EN input and stays on while EN is low, so only the
* supply can restart it. VDD rises in 10 us, falls at 1 ms, stays off for 100 us and rises again.
.param ramp=10u

* SUPPLIES AND REFERENCE
VDD vdd 0 pwl(0 0 {ramp} {vdd} 1m {vdd} {1m+ramp} 0 1.11m 0 {1.11m+ramp} {vdd})
VREF vref 0 pwl(0 0 {ramp} {vdd} 1m {vdd} {1m+ramp} 0 1.11m 0 {1.11m+ramp} {vdd})
IREF vref iref 100u
xbias vdd 0 iref vbn sahwo_bias

* LADDER WITH ITS REFERENCE
xladder vdd 0 vbn t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vob vom sahwo_ladder

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2.2e-3
tran 1u $tstop 0 2u
echo $tstop > stop
wrdata ref_startup.txt v(vdd) i(vdd) v(vob) v(vom) v(t0) v(t31)
.endc
.end
