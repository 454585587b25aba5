# Svaricap groups stall the transient at 85 C

## What happened
The first varactor plan used sg13_hv_svaricap groups for the upper coarse and fine steps. At the fast corner (85 C) every transient with a svaricap stopped at its first time point with "Timestep too small; trouble with dsubw", whenever the well sat above about 0.5 V. A lone svaricap with its gates at 0.7 V and its well at 0.5 V or 1.1 V fails the same way at 85 C, and runs at 27 C and 50 C. The operating point converges; only the transient fails.

## Cause
The kit's svaricap subcircuit carries a well-to-substrate diode (`dsubw`) with a built-in potential of 0.1 V. ngspice's temperature scaling of that junction breaks down when it is reverse biased at high temperature. The same diode alone, with the built-in potential raised to 0.3 V, runs. The kit model cannot be edited by the project.

## Fix
Every varactor group is now an inversion-mode lv nMOS pair, two devices with their gates on the couplers and their sources and drains on the tuning bus. The upper steps that the svaricaps were meant to give come from lv groups biased at the ladder top (VDD), whose steps the RF swing spreads up to about 1 V. The groups have since been turned round, with their channels on offsets (doc/notes/linearity-over-corners.md), and the varactor characterisation (`make varactor`) measures only the lv groups that the core holds.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
