Sahwo tuning curve, fine range, band code 16, VTUNE 0.1 to 1.1 V
.param vt=0.1 wide=0 code=16 kick=8m
.include harness.sp
VENB enb 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2e-9
foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vt=$point
  reset
  tran 0.5p $tstop 0 0.5p
  wrdata tune_$point v(lop) v(lon) v(xdut.p0) v(xdut.n0) v(xdut.p3) v(xdut.n3) v(xdut.p6) v(xdut.n6) v(xdut.p9) v(xdut.n9) v(xdut.xcore.cs0) v(xdut.xcore.cs1) v(xdut.xcore.cs2) v(xdut.xcore.cs3) v(xdut.xcore.ga1) v(xdut.xcore.gb1) v(xdut.xcore.ga2) v(xdut.xcore.gb2) v(xdut.xcore.ga3) v(xdut.xcore.gb3) v(xdut.xcore.ga5) v(xdut.xcore.gb5) v(xdut.vob)
end
echo $tstop > stop
.endc
.end
