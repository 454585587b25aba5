Sahwo reference loop gains, Tian's double injection in each loop
* ref_loop.py writes loop_cells.spice: two copies of sahwo_ref as netlisted, each opened at one point.
* sahwo_ref_core: the mirror gates on P are moved to LOOP_Y, the amplifier's output stays on LOOP_X.
* sahwo_ref_offset: the offset amplifier's VOM input is moved to LOOP_Y, VOM itself is LOOP_X.
* Each loop gets a zero-volt source from LOOP_X to LOOP_Y and a current source into LOOP_Y;
* the first run drives the voltage, the second the current, and both leave the operating point alone.
.include loop_cells.spice
.param vinj=1 iinj=0

VDD vdd 0 {vdd}

* A resistor stands in for the band string, so ITAP sits near its 0.75 V.

* BANDGAP LOOP
xcore vdd 0 tap_core vob_core vom_core core_x core_y sahwo_ref_core
RTAPC tap_core 0 30k
VCORE core_y core_x dc 0 ac {vinj}
ICORE 0 core_y dc 0 ac {iinj}

* OFFSET LOOP
xoffset vdd 0 tap_offset vob_offset offset_x offset_y sahwo_ref_offset
RTAPO tap_offset 0 30k
VOFFSET offset_y offset_x dc 0 ac {vinj}
IOFFSET 0 offset_y dc 0 ac {iinj}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 40 10 1g
let core_tv = -v(core_x)/v(core_y)
let offset_tv = -v(offset_x)/v(offset_y)
set first = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10 1g
let core_ti = i(vcore)/(1 - i(vcore))
let offset_ti = i(voffset)/(1 - i(voffset))
let core_t = ({$first}.core_tv*core_ti - 1)/({$first}.core_tv + core_ti + 2)
let offset_t = ({$first}.offset_tv*offset_ti - 1)/({$first}.offset_tv + offset_ti + 2)
let core_db = db(core_t)
let core_deg = 180/pi*cph(core_t)
let offset_db = db(offset_t)
let offset_deg = 180/pi*cph(offset_t)
wrdata ref_loop.txt core_db core_deg offset_db offset_deg
.endc
.end
