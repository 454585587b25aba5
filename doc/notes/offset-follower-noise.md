# Follower flicker at the varactor offset

## What happened
The first pMOS follower for the upper groups' offset was a 6 um by 0.3 um device at about 100 uA. Its output noise at 1 MHz is 17.6 nV/rtHz at tt and 20.5 nV/rtHz at fast, almost all flicker, and its 1.4 kohm output would need more than 100 pF before any decoupling filters it at 1 MHz. With the follower groups carrying 1 to 2 GHz/V, that alone is -98 to -92 dBc/Hz at 1 MHz.

## Cause
Flicker noise falls with gate area, and the follower's level (about 0.71 V, set by its current density) fixes the ratio of width to length. A long device at the same ratio keeps the level but moves it the wrong way over the corners (-0.016 V at slow for 30 um by 2 um), which bends the tuning curve again.

## Fix
The follower is 60 um by 0.3 um at about 1 mA, fed by 550 ohm of rppd from VDD: the same current density and corner behaviour as the small device (0.708 V, -0.003 V at slow and fast) with ten times its area, so about 5.6 nV/rtHz. The pnoise bench prints this term as the ladder term. The 1.2 mW it costs fits the power row.

The figures in this note come from hand runs of single devices made while the offset was chosen; those decks were not kept.
