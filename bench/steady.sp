Sahwo steady point, wide range, VTUNE 0.6 V
.param vt=0.6 wide=1 code=16
.include harness.sp
VENB enb 0 0

* Start near the expected amplitude so that 1 ns settles the point.
.ic v(xdut.p0)={vdd+0.5} v(xdut.n0)={vdd-0.5}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.5p 3n 0 0.5p
wrdata steady.txt v(lop) v(lon) v(vdd) i(vdd) v(iref)
.endc
.end
