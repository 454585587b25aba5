# Buffer sinks in triode at the slow corner

## What happened
The buffer's current sinks (50 um by 0.5 um on VBN, below a series EN switch) sat at 0.12 V drain-source at the slow corner and 0.23 V at tt, in triode. They carried 1.6 mA and 2.2 mA instead of 2.5 mA. The LO pins also drove the bench load with no wire in between, so the swing rows had no route loss in them.

## Cause
The follower gates sit at VDD, so at 1.08 V the follower's VGS with body effect (about 0.88 V at slow) leaves under 0.25 V for everything below it. The EN switch took part of that. The VBN-biased sinks run at the bias mirror's 50 uA/um on L = 0.5 um, which puts their saturation voltage at 0.29 V at slow, more than their drains ever had.

## Fix
- The EN switch is gone from the follower stack. The sinks sit straight under the followers, and EN now switches their gate bias: EN low stops the reference, lifts the pMOS mirror gate to VDD and grounds the sink gates through a local inverter and pull-down.
- The sinks have their own gate bias. Two 50 uA units on VBN feed a pMOS mirror and a one-finger diode, and each sink is 25 fingers of that diode (50 um by 0.26 um, 2.5 mA by ratio). At L = 0.26 um their saturation voltage is 0.23 V at slow. DIBL between the diode (0.70 V drain) and the sinks makes the sink current 2.1 mA at slow and 2.5 to 2.9 mA elsewhere.
- The followers stay at 24 um, so the open end keeps its load and the buffer itself does not move the frequency.
- The narrower sinks load each output with about 35 fF, against 54 fF for the old switch and sink (small-signal at 24 GHz, ss, -40 C). Wider, lower-density sinks were tried first. With 125 um at 20 uA/um the drain capacitance slowed the sinks' pull-down, which limits the swing at 24 GHz, and the swing after the route at slow and 85 C fell to 440 to 460 mVpp.

The margin row is taken with the oscillator running: the time average of drain-source voltage less PSP's `vdss` over the steady window (1 to 3 ns), worse of the two sinks. The follower rectifies the large input swing, so the mean drain voltage is 70 to 130 mV above its level at rest. At rest the slow corner has -11 mV of margin, and the trough of each cycle still takes the sinks into triode at every corner except fast and slow_high. The bench prints both figures beside the row.

## Saturation voltage
`vdss` is PSP 103's own operating-point output ("drain saturation voltage at actual bias"), which ngspice gives for the OSDI instance as `@n.xdut.xbuffer.xm5.nsg13_lv_nmos[vdss]`, also during the transient. To check it, the buffer bench sweeps a replica of M5 at the sink's gate voltage from 0 to VDD and takes the knee as the drain voltage where the current reaches 90% of the straight line fitted to its saturated part (0.6 VDD to VDD). The post script fails if the replica's size differs from the simulated M5. The knee and `vdss` agree within 8 to 36 mV at the five corners (table below), with `vdss` above the knee except at slow_high, so `vdss` sits where the current is within about 10% of its saturated value.

## LO route and open-end stub
The testbench puts estimated wires between the macro and its load (spice/sahwo_route.sp). They are ideal R, L and C, since they stand for chip wiring outside the macro.
- LO route: two TopMetal2 pairs, 4 um wide and 4 um apart, leave the LO pins side by side. One runs 250 um to the mixer's LO port and one 150 um to the divider's clock input. These lengths stand for an assumed floorplan and must be replaced by the chip's own route.
- Per micron: 49.4 aF to substrate and 38.6 aF between the lines, from Magic's extraction of a 1000 um pair with the kit's tech (+7% and -7% in its high and low capacitance styles); 4.8 mohm from the 11 mohm/sq sheet and 3 um thickness of libs.tech/parasitics/itf/sg13g2_typ.itf, raised 1.75 times for the 0.59 um skin depth at 24 GHz; 0.32 pH differential per line from Grover's bar formulas.
- Open-end stub: 25 um of a 2 um TopMetal2 pair, 4 um apart, from the line's open end to the follower gates (42.8 aF/um to substrate, 38.6 aF/um between). It adds 1.5 fF differential to the open end.

Every bench now reads `lop` and `lon` at the mixer's end of the route. The divider's end is 20 to 40 mVpp lower, and the LO pins another 10 to 20 mVpp lower again, because the route's inductance lifts the far ends a little. The buffer bench therefore also prints the lower of the mixer and divider ends, which has its own 500 mVpp row.

## Results
Buffer bench, `signoff sim -j 2 signoff/sahwo.toml buffer --corner C --out build/sim/buffer_C` for each corner C. The margins are at the corner's own temperature, the load swing is the worst of -40 and 85 C.

| Corner | Sink margin (row) | At rest | Trough | vdss | Knee | Sink current | Load swing | Buffer power | Current, EN low |
|---|---|---|---|---|---|---|---|---|---|
| tt | 195 mV | 90 mV | -18 mV | 271 mV | 259 mV | 2.50 mA | 780 mVpp | 6.27 mW | 0.014 uA |
| slow | 91 mV | -11 mV | -81 mV | 228 mV | 212 mV | 2.07 mA | 562 mVpp | 4.72 mW | 0.00003 uA |
| fast | 280 mV | 194 mV | 46 mV | 315 mV | 307 mV | 2.86 mA | 904 mVpp | 7.87 mW | 0.85 uA |
| slow_high | 305 mV | 171 mV | 80 mV | 234 mV | 242 mV | 2.49 mA | 787 mVpp | 6.87 mW | 0.00006 uA |
| fast_low | 67 mV | 1 mV | -119 mV | 313 mV | 277 mV | 2.52 mA | 742 mVpp | 5.70 mW | 0.74 uA |

At slow and 85 C, which no margin row covers, the running margin is 5 mV and the load swing 562 mVpp.

Steady bench, `signoff sim -j 2 signoff/sahwo.toml steady --corner C --out build/sim/steady_C`, against the same bench at commit 5ada5c1 (no route, old buffer). Swing is at the mixer's LO port and is the worst of -40 and 85 C.

| Corner | f_mid before | f_mid after | Swing before | Swing after | Power before | Power after |
|---|---|---|---|---|---|---|
| tt | 24.108 GHz | 23.991 GHz | 937 mVpp | 811 mVpp | 12.95 mW | 14.12 mW |
| slow | 24.355 GHz | 24.227 GHz | 689 mVpp | 587 mVpp | 9.31 mW | 10.57 mW |
| fast | 23.797 GHz | 23.681 GHz | 1077 mVpp | 943 mVpp | 16.20 mW | 17.58 mW |
| slow_high | 24.495 GHz | 24.363 GHz | 1003 mVpp | 817 mVpp | 15.04 mW | 15.93 mW |
| fast_low | 23.590 GHz | 23.477 GHz | 841 mVpp | 776 mVpp | 10.74 mW | 12.24 mW |

The frequency drop is the stub's. A hand run of a scratch deck at tt with the old buffer behind the same route and stub gave 23.990 GHz, so the buffer's own share of the shift is about +2 MHz and the stub's about -118 MHz. The scratch decks of this note were made by hand while the buffer was sized and were not kept.

EN still starts the oscillator. `signoff sim -j 2 signoff/sahwo.toml startup --corner slow --samples 0 --out build/sim/startup_slow` gave 4.10 ns at -40 C and 7.90 ns at 85 C (1.08 V), with all three EN edges started, against the 20 ns row. The record of commit ba723ac had 8.63 ns at slow and 85 C. The start-up bench was not run at the other corners or with mismatch samples.
