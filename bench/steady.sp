Sahwo steady point, wide range, VTUNE 0.6 V
.param vt=0.6 wide=1 code=16 kick=8m
.include harness.sp
VENB enb 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 2e-9
tran 0.5p $tstop 0 0.5p
echo $tstop > stop
wrdata steady.txt v(lop) v(lon) v(vdd) i(vdd) v(vref) i(vref)
.endc
.end
