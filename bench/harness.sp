* Sahwo test fixture: supplies, reference, controls with real source impedance, LO load.
* A deck sets vt (VTUNE in volts), wide (1 wide range, 0 fine range), code (BAND, 0 to 31) and
* kick (the fundamental kick's peak current, 0 for none), and drives the node enb, which a kit
* inverter turns into EN.

.include ../spice/sahwo.sp
.include ../spice/sahwo_load.sp
.include ../spice/sahwo_route.sp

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
VB4 band4b 0 {(1-floor(code/16))*vdd}
VB3 band3b 0 {(1-floor(code/8)+2*floor(code/16))*vdd}
VB2 band2b 0 {(1-floor(code/4)+2*floor(code/8))*vdd}
VB1 band1b 0 {(1-floor(code/2)+2*floor(code/4))*vdd}
VB0 band0b 0 {(1-code+2*floor(code/2))*vdd}
xband4 band4 band4b vlogic 0 sg13g2_inv_1
xband3 band3 band3b vlogic 0 sg13g2_inv_1
xband2 band2 band2b vlogic 0 sg13g2_inv_1
xband1 band1 band1b vlogic 0 sg13g2_inv_1
xband0 band0 band0b vlogic 0 sg13g2_inv_1

* MACRO, WIRES AND LO LOAD
* The LO pins reach the mixer (lop, lon) and the divider (clock_p, clock_n) through the estimated
* route, so every bench reads the LO at the mixer's LO port.
xdut vdd 0 iref vtune en rng band4 band3 band2 band1 band0 lo_pin_p lo_pin_n sahwo
xstub xdut.p0 xdut.n0 0 sahwo_stub length=25
xroute lo_pin_p lo_pin_n lop lon clock_p clock_n 0 sahwo_route mixer_length=250 divider_length=150
xload lop lon clock_p clock_n vlogic 0 sahwo_load

* FUNDAMENTAL KICK
* A frequency point starts from the operating point, where every bias node and varactor gate
* holds its own DC level and the line carries no current. A 24 GHz damped sine across the open
* end (50 ps decay) then rings the fundamental up to about its working amplitude: with the open
* end's effective 182 fF differential it leaves kick x 50 ps / (2 x 182 fF) there, 1.1 V
* differential and about 0.11 pJ for kick = 8 mA. The source is idle after 1 ns.
IKICK xdut.n0 xdut.p0 dc 0 sin(0 {kick} 24g 0 20g)
