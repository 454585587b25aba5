# Buffer sinks in saturation

The buffer is a differential nMOS source follower. The follower gates (M1, M2) hang on the line's open end, whose DC level is VDD, and their sources are the LO pins. Each follower sits straight on its current sink (M5, M6), so the sinks' drains get only VDD less the follower's VGS. At 1.08 V and the slow corner that is about 0.24 V, and the sinks must stay in saturation there with 50 mV to spare.

| Device | Size | Role |
|---|---|---|
| M1, M2 | 26 um / 0.13 um, 13 fingers | followers |
| M5, M6 | 70 um / 0.13 um, 35 fingers | sinks, 1.75 mA each by ratio |
| MR, MEN | 2 um / 0.5 um on VBN, EN switch | two 50 uA units of the bias mirror |
| MPD, MPS | 20 um and 10 um / 0.5 um | pMOS mirror, 50 uA into the replica |
| MF | 0.74 um / 0.13 um, gate at VDD | replica follower, M1 scaled by 1/35 |
| MD | 2 um / 0.13 um, drain at MF's source | one sink finger |

The sink bias is a replica of one follower and one sink finger. MPS feeds 50 uA into the sink gate, which is MF's drain, so the whole current runs down through MF and MD. MD's gate then settles where MD carries 50 uA with its drain at MF's source. MF has the follower's current density and its gate at VDD, so that source sits at the LO pins' DC level, and every sink finger copies MD at its own drain voltage. With EN low the reference stops, the pMOS mirror gate is pulled to VDD and the sink gates are grounded, as before.

## The margin row
buffer_sink_margin reads the sinks at their operating point: EN high, the oscillator at rest, each sink's drain-source voltage less PSP's saturation voltage `vdss`, the worse of the two sinks. The row carries `at = {temp = [-40, 85]}`, so every corner is judged at both temperature ends at its own supply.

The row used to read the mean of the same difference over the running cycles (1 to 3 ns). On the falling half of each cycle the follower turns off and the sink alone pulls the pin down, so the pin's mean sits above its level at rest. That rectification lifted the mean by 70 to 130 mV, and the row passed sinks that were in triode at rest (-10 mV at slow and -40 C, -47 mV at slow and 85 C, +2 mV at fast_low and 85 C, +44 mV at fast_low and -40 C). The rest point is the bias that the sinks are designed at, so the row now holds it. The bench still prints the running mean (`sink_running_margin_mv`) and the trough of each cycle (`sink_trough_margin_mv`) beside it.

## Cause
The earlier sinks were 50 um by 0.26 um at 50 uA/um, biased by ratio against a plain diode. Two things kept them out of saturation at 1.08 V:
- At 0.26 um and that density `vdss` was 228 mV at slow and -40 C and 294 mV at 85 C, while the drains had 218 and 247 mV.
- The diode sat at 0.70 V of drain voltage and the sinks at 0.22 V. DIBL set the sinks' current at 1.92 mA instead of 2.5 mA at slow, and at 2.8 mA at fast, so the ratio meant little at either end.

## Fix
- The sinks are 0.13 um long. At the same width and a current of 1.8 to 1.9 mA this lowered `vdss` at slow from 228 to 214 mV at -40 C and from 294 to 242 mV at 85 C.
- The plain diode is replaced by the replica (MF over MD). MD now sits at the sinks' own drain level, so the ratio holds at 1.08 V in spite of the short sinks' DIBL, and the sink current at rest spans 1.74 to 2.20 mA over the five corners and both temperatures.
- The current is set lower, 1.75 mA (35 times MD's 50 uA). Both the follower's VGS and the sinks' `vdss` fall with it.
- The sinks are 70 um wide, 25 uA/um. Wider sinks lower `vdss` further, but they cost swing. At slow and 85 C the swing is slew-limited: on the falling half the sink alone discharges the pin, the route and the load, so the swing follows the sink current over that node's capacitance, and a sink's drain and overlap capacitance add to it. Sinks of 120 um at 1.8 mA gave 63 mV at rest and only 438 mVpp at the divider.
- The followers are 26 um instead of 24 um. This lowers their VGS by 10 mV at slow, at the cost of more load on the line's open end (next section).

The sizing runs at slow are below, all with the replica bias except the first, which is the buffer bench at the parent commit. The others ran the buffer bench on hand-edited buffer netlists, kept in build/ only. A dash marks a run made at 85 C alone.

| Followers | Sinks | Sink current at rest, slow, 85 C | Margin at rest, -40 C | Margin at rest, 85 C | Divider swing, 85 C |
|---|---|---|---|---|---|
| 24 um | 50 um / 0.26 um, plain diode | 1.93 mA | -11 mV | -47 mV | 562 mVpp |
| 24 um | 120 um / 0.13 um | 1.83 mA | 64 mV | 63 mV | 438 mVpp |
| 24 um | 50 um / 0.13 um | 1.91 mA | - | 3 mV | 585 mVpp |
| 28 um | 50 um / 0.13 um | 1.90 mA | - | 31 mV | 613 mVpp |
| 28 um | 70 um / 0.13 um | 1.77 mA | - | 68 mV | 543 mVpp |
| 26 um | 70 um / 0.13 um (chosen) | 1.78 mA | 53 mV | 55 mV | 533 mVpp |

The 28 um followers give 12 mV more margin and 9 mVpp more swing at slow and 85 C, but about 1.7 fF more per side on the open end again. We kept 26 um to hold the frequency shift down.

## Open end and frequency
A scratch AC deck (the buffer alone at tt, its outputs on the route and the bench load, a differential drive at 24 GHz) gives the capacitance that the buffer puts on each side of the open end: 24.8 fF with the old buffer and 27.4 fF now. The wider followers add 1.7 fF and the new sinks 0.9 fF. The sinks load the follower outputs, so the followers' Cgs is less bootstrapped, which is probably how they reach the gates. The input conductance stays at -0.95 mS.

Steady bench at tt, `signoff sim -j 2 signoff/sahwo.toml steady --corner tt --out build/sim/steady_tt`, against the same bench with the old buffer netlist on the same tree (scratch configuration, `--out build/sim/steady_tt_old`):

| Temperature | f_mid, old buffer | f_mid, now | Swing, old | Swing, now | Power, old | Power, now |
|---|---|---|---|---|---|---|
| 27 C | 23.992 GHz | 23.939 GHz | 851 mVpp | 711 mVpp | 13.48 mW | 12.56 mW |
| -40 C | 24.050 GHz | 23.997 GHz | 872 mVpp | 723 mVpp | 13.59 mW | 12.68 mW |
| 85 C | 23.897 GHz | 23.847 GHz | 812 mVpp | 690 mVpp | 13.22 mW | 12.33 mW |

The buffer moves the steady point down 53 MHz at tt, 189 MHz inside function_typical's lower limit. The swing at tt falls with the lower sink current (1.93 mA at rest instead of 2.37 mA).

## Results
Buffer bench, `signoff sim -j 2 signoff/sahwo.toml buffer --corner C --out build/sim/buffer_C` for each corner C. Margins are in mV, swings in mVpp at the mixer's LO port and the divider's clock input after the estimated route. buffer_power is held at tt and 27 C only.

| Corner | Temperature | Margin at rest (row) | Running mean | Trough | vdss at rest | Knee | Sink current | Mixer swing | Divider swing | Buffer power | Current, EN low |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 197 | 315 | 128 | 207 | 226 | 1.93 mA | 704 | 683 | 5.32 mW | 0.005 uA |
| tt | -40 C | 188 | 327 | 134 | 195 | 212 | 1.90 mA | 715 | 694 | 5.29 mW | 0.0002 uA |
| tt | 85 C | 194 | 289 | 111 | 223 | 239 | 1.97 mA | 685 | 662 | 5.32 mW | 0.06 uA |
| slow | -40 C | 53 | 162 | -5 | 189 | 188 | 1.74 mA | 632 | 613 | 4.37 mW | 0.00002 uA |
| slow | 85 C | 55 | 114 | -24 | 216 | 212 | 1.78 mA | 558 | 533 | 4.25 mW | 0.005 uA |
| fast | -40 C | 335 | 477 | 268 | 196 | 235 | 2.08 mA | 770 | 749 | 6.25 mW | 0.002 uA |
| fast | 85 C | 336 | 441 | 241 | 226 | 264 | 2.20 mA | 766 | 740 | 6.46 mW | 0.31 uA |
| slow_high | -40 C | 264 | 415 | 223 | 186 | 226 | 1.87 mA | 709 | 689 | 5.73 mW | 0.00005 uA |
| slow_high | 85 C | 265 | 371 | 195 | 212 | 256 | 1.92 mA | 673 | 652 | 5.71 mW | 0.006 uA |
| fast_low | -40 C | 121 | 243 | 48 | 200 | 196 | 1.97 mA | 724 | 703 | 4.91 mW | 0.001 uA |
| fast_low | 85 C | 122 | 200 | 23 | 230 | 221 | 2.08 mA | 695 | 669 | 5.00 mW | 0.26 uA |

The row is met at every corner. Its worst point is slow at -40 C, 52.6 mV against 50 mV, so it has little to spare. The divider's end at slow and 85 C, 533 mVpp against 500 mVpp, is the swing row's worst point. The troughs still reach triode at slow, by 5 and 24 mV, against -81 and -132 mV before.

The EN-low current at slow is tens of pA, which the bench prints in uA. The sign-off tool took such a figure for a missing unit prefix and left buffer_off unmeasured at slow, so the bench now lists `buffer_off_ua` in `as_printed`.

Steady bench at the other corners (`signoff sim -j 2 signoff/sahwo.toml steady --corner C --out build/sim/steady_C`), swing at the mixer's LO port for swing_margin and swing:

| Corner | f_mid, -40 C | f_mid, 85 C | Swing, -40 C | Swing, 85 C |
|---|---|---|---|---|
| slow | 24.179 GHz | 23.959 GHz | 638 mVpp | 560 mVpp |
| fast | 23.767 GHz | 23.634 GHz | 777 mVpp | 771 mVpp |
| slow_high | 24.307 GHz | 24.168 GHz | 717 mVpp | 678 mVpp |
| fast_low | 23.652 GHz | 23.501 GHz | 731 mVpp | 698 mVpp |

## Saturation voltage
`vdss` is PSP 103's own operating-point output ("drain saturation voltage at actual bias"), which ngspice gives for the OSDI instance as `@n.xdut.xbuffer.xm5.nsg13_lv_nmos[vdss]`, also during the transient. To check it, the buffer bench sweeps a replica of M5 at the sink's gate voltage from 0 to VDD and takes the knee as the drain voltage where the current reaches 90% of the straight line fitted to its saturated part (0.6 VDD to VDD). The post script fails if the replica's size differs from the simulated M5. At 1.08 V, where the margin is small, `vdss` lies 1 to 9 mV above the knee, so the row does not flatter the sinks. At 1.2 and 1.32 V the knee lies 16 to 43 mV above `vdss`, with more than 170 mV of margin left against either.

## LO route and open-end stub
The testbench puts estimated wires between the macro and its load (spice/sahwo_route.sp). They are ideal R, L and C, since they stand for chip wiring outside the macro.
- LO route: two TopMetal2 pairs, 4 um wide and 4 um apart, leave the LO pins side by side. One runs 250 um to the mixer's LO port and one 150 um to the divider's clock input. These lengths stand for an assumed floorplan and must be replaced by the chip's own route.
- Per micron: 49.4 aF to substrate and 38.6 aF between the lines, from Magic's extraction of a 1000 um pair with the kit's tech (+7% and -7% in its high and low capacitance styles); 4.8 mohm from the 11 mohm/sq sheet and 3 um thickness of libs.tech/parasitics/itf/sg13g2_typ.itf, raised 1.75 times for the 0.59 um skin depth at 24 GHz; 0.32 pH differential per line from Grover's bar formulas.
- Open-end stub: 25 um of a 2 um TopMetal2 pair, 4 um apart, from the line's open end to the follower gates (42.8 aF/um to substrate, 38.6 aF/um between). It adds 1.5 fF differential to the open end, and moved the steady point at tt by about -118 MHz when it was added.

Every bench reads `lop` and `lon` at the mixer's end of the route. The divider's end is 19 to 26 mVpp lower, and the LO pins another 11 to 15 mVpp lower again, because the route's inductance lifts the far ends a little. The buffer bench therefore also prints the lower of the mixer and divider ends, which has its own 500 mVpp row.

The band search at fast_low, `signoff sim -j 1 signoff/sahwo.toml bandcal --corner fast_low --samples 0 --out build/sim/bandcal_fast_low`, now ends on code 3 (fine range 23.968 to 24.343 GHz). The same search with the old buffer netlist (scratch configuration, `--out build/sim/bandcal_fast_low_old`) ends on code 4 (23.988 to 24.364 GHz). The code found at fast_low is now one code above bandcal_code_low's floor of 2.

## Start-up
The sink gate now charges from 50 uA instead of 100 uA after EN rises. `signoff sim -j 2 signoff/sahwo.toml startup --corner slow --samples 0 --out build/sim/startup_slow` gives 4.35 ns at -40 C and 8.09 ns at 85 C (1.08 V), all three EN edges started, against the 20 ns row. With the old buffer netlist the 85 C case gives 7.90 ns (scratch configuration, `--at temp=85`, `--out build/sim/startup_slow_old`). The settled amplitude that this bench reads at the mixer's port at 85 C falls from 502 to 488 mVpp. It is lower than the steady bench's 560 mVpp at the same corner, with or without the change, and no swing row reads it.

## Not run
- The start-up bench at the other corners, the tuning benches, tune_fine and the model bench were not run with this buffer. The 53 MHz shift at tt moves every band code's frequency.
- No mismatch samples were run on the buffer, and the crossings were not run again.
