Sahwo buffer: sink saturation, LO at both ends of the route, current with EN low
.param vt=0.6 wide=1 code=16 kick=8m
.include harness.sp
VENB enb 0 0

* SINK REPLICA
* A copy of the buffer's M5 on its own sources gives the knee of the sink's output curve at the
* sink's own gate voltage. The post script fails if its size differs from the simulated M5.
VKNEEG knee_gate 0 0
VKNEED knee_drain 0 0
XKNEE knee_drain knee_gate 0 0 sg13_lv_nmos w=70u l=0.13u ng=35 m=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* OPERATING POINT, OSCILLATOR AT REST
op
print v(vdd) v(lo_pin_p) v(lo_pin_n) v(xdut.xbuffer.sink_gate) @n.xdut.xbuffer.xm5.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xm5.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[ids] > rest.txt
let gate = v(xdut.xbuffer.sink_gate)
let top = v(vdd)
set knee_gate = $&gate
set supply = $&top

* OSCILLATOR RUNNING
save v(lop) v(lon) v(clock_p) v(clock_n) v(lo_pin_p) v(lo_pin_n) v(xdut.p0) v(xdut.n0) v(vdd)
+ @n.xdut.xbuffer.xm5.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuffer.xm5.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[ids]
+ @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xbuffer.xmpd.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmps.nsg13_lv_pmos[ids]
+ @n.xknee.nsg13_lv_nmos[ids]
set tstop = 3e-9
tran 0.5p $tstop 0 0.5p
echo $tstop > stop
wrdata buffer.txt v(lop) v(lon) v(clock_p) v(clock_n) v(lo_pin_p) v(lo_pin_n) v(xdut.p0) v(xdut.n0) v(vdd)
+ @n.xdut.xbuffer.xm5.nsg13_lv_nmos[vdss] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[vdss]
+ @n.xdut.xbuffer.xm5.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm6.nsg13_lv_nmos[ids]
+ @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_nmos[ids]
+ @n.xdut.xbuffer.xmpd.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmps.nsg13_lv_pmos[ids]

* KNEE OF THE REPLICA
alter vkneeg dc = $knee_gate
dc vkneed 0 $supply 2m
wrdata knee.txt @n.xknee.nsg13_lv_nmos[ids]

* EN LOW
* The transient's save list would hide EN and the off currents, so it is cleared first.
delete all
alter venb dc = $supply
op
print @n.xdut.xbuffer.xm1.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xm2.nsg13_lv_nmos[ids] @n.xdut.xbuffer.xmpd.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmps.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmpu.nsg13_lv_pmos[ids] @n.xdut.xbuffer.xmip.nsg13_lv_pmos[ids] v(en) > off.txt
.endc
.end
