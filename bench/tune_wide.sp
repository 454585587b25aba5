Sahwo tuning curve, wide range, VTUNE 0.1 to 1.1 V
.param vt=0.1 wide=1 code=16
.include harness.sp
VENB enb 0 0
.ic v(xdut.p0)={vdd+0.5} v(xdut.n0)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  alterparam vt=$point
  reset
  tran 0.5p 3n 0 0.5p
  wrdata tune_$point v(lop) v(lon) v(xdut.p0) v(xdut.n0) v(xdut.xcore.cs_3_) v(xdut.xcore.ga2) v(xdut.xcore.gb2) v(xdut.vc)
end
.endc
.end
