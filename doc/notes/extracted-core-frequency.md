# The drawn core lowered the frequency by 3 GHz

## What happened
The first drawing of sahwo_core, with the group sizes fitted on the schematic, put the whole macro at 21.05 GHz at tt (VTUNE 0.6 V, wide range) against 24.10 GHz on the schematic. The wide span fell from 2.76 to 1.70 GHz and the fine span from 362 to 218 MHz, and the fine linearity rose to 3.9% at tt and 6.1% at slow, because the lower amplitude spread each step less.

## Cause
Extraction added 11 to 15 fF to each line node at a pair (drain straps, their via stacks to the top-metal pads and 4 fF between P and N inside the pair), 4 to 8 fF at each group's node, and 6 to 26 fF to each varactor gate, mostly the coupler's bottom plate to the substrate. The schematic's estimates were 1 to 4 fF a node. Together this is about a fifth of the tank's capacitance. The tank resistance fell with the frequency, so the amplitude fell by about 12%.

## Fix
The sizing was redone on the extracted core: the line's inductance from 272 to 183 pH, the coarse VSS group from 31 to 42 um, the follower group from 30 to 38 um, the fine groups from 5 and 7 um to 7 and 9 um with a small fine group on VOM, and the tails from 1.0 to 1.4 mA (28 fingers), which restored the swing at the gates. The pitch along the line went from 40 to 48 um to hold the larger couplers. Every bench now simulates the extracted core.

The figures in this note come from hand runs of scratch decks with the extracted netlist made while the core was re-sized; those decks were not kept.
