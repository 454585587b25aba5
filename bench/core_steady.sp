Sahwo drawn core on its line with the other blocks, steady point, wide range, VTUNE 0.6 V
* The drawn core's configuration lists the core alone, so the line, the other blocks and the
* load are the deck's own elements here, from their netlists as built.
.param vt=0.6 wide=1 code=16 kick=8m
.include harness.sp
.include ../spice/sahwo_line.sp
.include ../build/netlist/sahwo_bias.spice
.include ../build/netlist/sahwo_ref.spice
.include ../build/netlist/sahwo_ladder.spice
.include ../build/netlist/sahwo_tune.spice
.include ../build/netlist/sahwo_buffer.spice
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
