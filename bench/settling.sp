Sahwo settling of a frequency point, 20 ns from the kick, wide then fine range
.param vt=0.6 wide=1 code=16 kick=8m
.include harness.sp
VENB enb 0 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
set tstop = 20e-9
tran 0.5p $tstop 0 0.5p
wrdata settling_wide.txt v(lop) v(lon)
alterparam wide=0
reset
tran 0.5p $tstop 0 0.5p
wrdata settling_fine.txt v(lop) v(lon)
echo $tstop > stop
.endc
.end
