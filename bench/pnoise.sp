Sahwo phase noise at 1 MHz, Leeson estimate from .noise and the line's Q
.param vt=0.6 wide=1 code=16 enoff=0 kick=8m
.include harness.sp
VENB enb 0 {enoff*vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2e-9
echo $tstop > stop

* TUNING GAINS AND AMPLITUDE, WIDE THEN FINE RANGE
foreach point 0.55 0.65
  alterparam vt=$point
  reset
  tran 0.5p $tstop 0 0.5p
  wrdata wide_$point v(lop) v(lon) v(xdut.p0) v(xdut.n0)
end
alterparam wide=0
foreach point 0.55 0.65
  alterparam vt=$point
  reset
  tran 0.5p $tstop 0 0.5p
  wrdata fine_$point v(lop) v(lon)
end

* PASSIVE TANK, EN LOW: resistance and Q from the noise peak
* A sweep leaves its totals as the current plot and its spectrum just before; one point leaves only a spectrum.
alterparam wide=1
alterparam vt=0.6
alterparam enoff=1
reset
noise v(xdut.p0,xdut.n0) VTUNE lin 101 21e9 27e9
setplot previous
wrdata passive onoise_spectrum

* ACTIVE OPERATING POINT AT 24 GHZ, EVERY DEVICE'S SHARE
alterparam enoff=0
reset
noise v(xdut.p0,xdut.n0) VTUNE lin 1 24e9 24e9 1
print all > devices

* VARACTOR BIAS RESISTOR AT 1 MHZ, ONE COARSE GATE AGAINST ITS BUS
reset
noise v(xdut.xcore.ga1,xdut.vc) VTUNE lin 1 1e6 1e6
wrdata gate onoise_spectrum

* COARSE BUS AT 1 MHZ, FINE RANGE: BAND TAP THROUGH THE TREE AND THE FILTER
alterparam wide=0
reset
noise v(xdut.vc) VTUNE lin 1 1e6 1e6
wrdata coarse onoise_spectrum

* VARACTOR OFFSETS AT 1 MHZ, FINE RANGE: THE FOLLOWER LEVEL AND ITS HALF
reset
noise v(xdut.vob) VTUNE lin 1 1e6 1e6
wrdata offset_b onoise_spectrum
reset
noise v(xdut.vom) VTUNE lin 1 1e6 1e6
wrdata offset_m onoise_spectrum
.endc
.end
