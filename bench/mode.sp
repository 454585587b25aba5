Sahwo mode check, start from the third quarter-wave mode
.param vt=0.6 wide=1 code=16 kick=0
.include harness.sp
VENB enb 0 0

* THIRD-MODE KICK
* The run starts from the operating point. A burst across the open end at the line's third mode
* rings that mode up before the pairs can pull the line to the fundamental. The third mode sits
* at 92.6 GHz at tt on the extracted core, 3.8 times the fundamental rather than 3, because the
* core loads the open end's half of the line. The envelope exp(-t/25p) - exp(-t/8p) rises
* smoothly from zero and peaks at 0.4 times ikick after 13 ps, which keeps the burst's content
* at 24 GHz small. With 45 mA the open end rings at 92.6 GHz and 0.39 V per side in the first
* 150 ps at tt (mode.py prints both, and refuses a start below 0.3 V per side or below twice the
* final frequency); 30 mA gave only 0.27 V.
.param fkick=92g ikick=45m
BKICK xdut.n0 xdut.p0 i = {ikick} * (exp(-time/25p) - exp(-time/8p)) * sin(2*pi*{fkick}*time)

* Telling 24 GHz from the third mode needs no 1 MHz accuracy, so a looser reltol halves the steps.
* The step is held at 0.25 ps because gear damps the third mode by 14% or more a period at 1 ps, which would
* decide the contest for the fundamental.
.options reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 15e-9
tran 0.25p $tstop 0 0.25p
echo $tstop > stop
wrdata mode.txt v(lop) v(lon) v(xdut.p0) v(xdut.n0)
.endc
.end
