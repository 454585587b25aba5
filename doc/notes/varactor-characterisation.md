# Varactor characterisation

`make varactor` takes every varactor group of sahwo_core from its netlist (build/netlist/sahwo_core.spice), with its couplers, bias resistors, devices and gate wiring, and simulates it alone at tt, slow and fast. The group's line nodes P[n] and N[n] are driven in antiphase with a 24 GHz sine about VDD, 0.55 V peak per side at the open end times cos(pi n / 40). The bus is swept from -0.3 to 2.0 V, and the differential capacitance and Q come from the fundamental current into the couplers. The offsets VOB and VOM come from an operating point of sahwo_ladder, fed by sahwo_bias, at each corner. A group's step centre is the bus at which its capacitance lies halfway between its lowest and highest value over the sweep.

The 41 kohm bias resistors and the couplers need 10 to 20 ns to settle a gate's mean, much longer than the 3 ns transient. The deck therefore adds a 100 nH and 450 ohm path from each gate to the bus, which settles the mean in about 2 ns and is about 15 kohm at 24 GHz. Every run checks that the gate's mean equals the bus within 5 mV. The worst was 0.64 mV.

## What it showed

| Group | Bus | Offset | tt | slow | fast | Largest move |
|---|---|---|---|---|---|---|
| 1 | VC | VSS | 0.44 V | 0.51 V | 0.37 V | 0.069 V |
| 2 | VC | VOB | 1.16 V | 1.23 V | 1.08 V | 0.083 V |
| 3 | VT | VSS | 0.43 V | 0.50 V | 0.36 V | 0.072 V |
| 4 | VT | VOM | 0.79 V | 0.87 V | 0.71 V | 0.082 V |
| 5 | VT | VOB | 1.16 V | 1.23 V | 1.07 V | 0.085 V |

- Groups 2, 4 and 5 move 0.082 to 0.085 V from tt and are flagged. Their offsets already come from an lv source follower: VOB is the pMOS follower's level and VOM is half of it through rppd. VOB holds 0.680 to 0.683 V and VOM 0.340 to 0.342 V over the corners, so what moves these centres is the varactor devices' own threshold, as it moves the groups on VSS by 0.069 to 0.072 V. The extra 0.01 to 0.015 V on the upper groups is not separated by any run here; the channel sits 0.34 to 0.68 V above the bulk there, and the body effect on the threshold is the likely cause. A follower on the offset cannot take it out: the tuning curve moves by about 0.07 V as a whole and bends by that extra part, which the linearity rows measure.
- With the sweep now reaching 2.0 V every step is complete: over the last 0.1 V no group rises by more than 1% of its step.
- The upper centres lie above the tuning range (0.1 to 1.1 V), so less than half of those steps is used. Inside the range group 2 changes by 18.9 fF of its 44.1 fF step at tt (15.0 fF at slow, 23.6 fF at fast) and group 5 by 4.2 fF of 10.2 fF. The groups on VSS use most of theirs: group 1 changes by 38.9 fF of 48.8 fF and group 3 by 5.9 fF of 7.3 fF at tt. Group 4, on VOM, is centred inside the range and carries 1.7 fF.
- The lowest Q over the whole sweep and all corners is 38 and 39 for the coarse groups, 32 and 35 for the fine groups on VSS and VOB, and 19 for group 4, the smallest group (2 um a side).

The figures in this note come from runs/varactor.md, and the curves are in runs/varactor.png. The first version of this note, on the four groups of the circuit before the core was drawn, found the same moves (0.072 to 0.086 V) with steps that the 1.6 V sweep left open.
