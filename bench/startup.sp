Sahwo start-up, three EN edges from the noise floor
.param vt=0.6 wide=1 code=16
.include harness.sp

* EN is high for 26 ns and low for 4 ns, three times.
VENB enb 0 pulse({vdd} 0 1n 50p 50p 26n 30n)

* Seeded tank noise: transient devices are silent, so a Gaussian current across the open end
* stands in for the tank's own noise. Its 5 ps samples give a one-sided density of 2 sigma^2 ts.
* A 2 ps step gives 20 points a period, enough for the envelope and the settled frequency.
.param sigma=4u
INOISE xdut.p0 xdut.n0 dc 0 trrandom(2 5p 0 {sigma} 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2p 91n 0 2p
wrdata startup.txt v(lop) v(lon) v(en)
.endc
.end
