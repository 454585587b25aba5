Sahwo band step, fine range, VTUNE 1.1 V at one band code
.param vt=1.1 wide=0 code=16 kick=8m
.include harness.sp
VENB enb 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2e-9
tran 0.5p $tstop 0 0.5p
echo $tstop > stop
wrdata band.txt v(lop) v(lon) v(xdut.vc)
.endc
.end
