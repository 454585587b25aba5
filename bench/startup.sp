Sahwo start-up, three EN edges from the noise floor
.param vt=0.6 wide=1 code=16 kick=0
.include harness.sp

* EN is high for 26 ns and low for 4 ns, three times.
VENB enb 0 pulse({vdd} 0 1n 50p 50p 26n 30n)

* Seeded tank noise: transient devices are silent, so a Gaussian current across the open end
* stands in for the tank's own noise. Its samples every ts give a one-sided density of 2 sigma^2 ts,
* shaped by the interpolation to about 0.7 of that at 24 GHz with ts = 10 ps. Every sample is a
* breakpoint, so a shorter ts slows the run.
* A 2 ps step gives 20 points a period, enough for the envelope and the settled frequency.
* Sized from the pnoise bench at tt on the extracted core (noise factor 1.84, passive tank 420 ohm):
* F 4kT / R = 7.3e-23 A^2/Hz, so sigma = sqrt(7.3e-23 / (2 x 10 ps)) = 1.9 uA.
.param sigma=1.9u
INOISE xdut.p0 xdut.n0 dc 0 trrandom(2 10p 0 {sigma} 0)

* Start-up needs the envelope, not 1 MHz of frequency, so a looser reltol halves the steps.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 91e-9
tran 2p $tstop 0 2p
echo $tstop > stop
wrdata startup.txt v(lop) v(lon) v(en)
.endc
.end
