# Varactor characterisation and the switched capacitance

`make varactor` drives one group of each type through its two cap_cmim couplers and two rppd bias resistors with a 24 GHz differential sine of 0.55 V peak per side, and takes the group's differential capacitance and Q from the fundamental current. The record, with its table and plot, is runs/varactor.md and runs/varactor.png.

## What it showed
- An lv group (two 16 um by 0.3 um nMOS, offset at 28/68 of VDD) switches 47% of its own capacitance over 0.1 to 1.1 V at tt, 39% at slow and 54% at fast, with a Q of 43 or more. The RF swing spreads its step over about 0.6 V.
- A svaricap group (Nx 4, 9.74 um by 0.8 um, offset at 36/68 of VDD) switches only 23 to 25%, with a Q of 14 to 18 through the same kind of bias network.
- The svaricap run fails at the fast corner (85 C), as described in the note on svaricaps at 85 C.

## Shares set from it
Every group is lv: five coarse groups on VC (offsets at ladder taps 28, 42 and 54, and two at VDD) and five fine groups on VTUNE (one at tap 34, four at VDD). The line's own capacitance is 150 fF differential and its inductance 266 pH.

## Against the targets
The switched capacitance seen by the tank over 0.1 to 1.1 V is 1 - (f_low / f_high)^2. The tune_wide run at tt (22.82 to 25.28 GHz) gives 18.6% of the low-end capacitance, below the plan's 22% at typical. The wide span is still 2.47 GHz at tt, above the plan's 2.4 GHz and the specification's 1.6 GHz, because the pairs and buffer hold less fixed capacitance than the plan assumed. The corner figures are in the sign-off run record.
