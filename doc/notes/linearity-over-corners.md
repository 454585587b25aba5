# Tuning linearity moves with the corner

## What happened
The first full sign-off run on the schematic (commit c94b601, runs/signoff-schematic-c94b601.md) meets both linearity rows at tt (wide 2.53%, fine 2.39%) and misses them at the corners: the wide range reaches 6.57% at slow and 3.03% at fast, the fine range 8.32% at slow and 5.36% at fast, where the fine gain ratio (2.67) and the largest fine gain (473 MHz/V) also fail at slow.

## Cause
The step gains show it. At slow the wide gain peaks at 0.3 to 0.4 V and falls to 1.29 GHz/V at the top; at fast it climbs to a peak at 0.7 V. Each group's step sits near its offset less the threshold of its lv devices. The offsets are fixed fractions of VDD, so at slow they fall with the 1.08 V supply while the threshold rises at -40 C, and at fast both move the other way. The two effects add, and they move every step by roughly 0.2 V in the same direction, which bends the curve.

## Fix still to be made
The offsets must follow the varactor threshold instead of VDD, for example a ladder hung between a replica of the varactor's threshold and a supply-independent top, and the fine groups must have a flatter gain profile so that the largest gain stays near 1.1 times the average. Until then the rows stay open in signoff/pending with the figures above. This is the first recorded attempt.
