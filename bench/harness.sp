* Sahwo test fixture: supplies, reference, controls with real source impedance, LO load.
* A deck sets vt (VTUNE in volts), wide (1 wide range, 0 fine range), code (BAND, 0 to 31)
* and drives the node enb, which a kit inverter turns into EN.

.include ../spice/sahwo.sp
.include ../spice/sahwo_load.sp

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VLOGIC vlogic 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 100u

* CONTROLS
* The loop filter's 2 kohm output resistance is bench-side, so it is an ideal resistor.
VTUNE vtsrc 0 dc {vt} ac 1
RLOOP vtsrc vtune 2k
xenable en enb vlogic 0 sg13g2_inv_1
VRNGB rngb 0 {(1-wide)*vdd}
xrange rng rngb vlogic 0 sg13g2_inv_1
VB4 band4 0 {floor(code/16)*vdd}
VB3 band3 0 {(floor(code/8)-2*floor(code/16))*vdd}
VB2 band2 0 {(floor(code/4)-2*floor(code/8))*vdd}
VB1 band1 0 {(floor(code/2)-2*floor(code/4))*vdd}
VB0 band0 0 {(code-2*floor(code/2))*vdd}

* MACRO AND LO LOAD
xdut vdd 0 iref vtune en rng band4 band3 band2 band1 band0 lop lon sahwo
xload lop lon vlogic 0 sahwo_load
