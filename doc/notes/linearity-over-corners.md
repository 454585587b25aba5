# Tuning linearity moves with the corner

The wide and fine linearity rows (3% of span, nine points from 0.2 to 1.0 V) and the gain-ratio rows hold at every corner only if every varactor group's step moves by the same amount from tt to slow and fast. This note keeps the three recorded attempts.

## Attempt 1: first circuit, gates on the offsets
The sign-off run of the first circuit (commit c94b601, runs/signoff-schematic-c94b601.md) met both linearity rows at tt (wide 2.53%, fine 2.39%) and missed them at the corners: wide 6.57% at slow and 3.03% at fast, fine 8.32% and 5.36%, with the fine gain ratio at 2.67 and the largest fine gain at 473 MHz/V at slow. Each step sat one lv threshold below an offset that was a fraction of VDD, and at slow the 1.08 V supply and the cold threshold moved every step about 0.2 V the same way.

## Attempt 2: groups turned round, offsets from VDD-fraction taps
The groups were turned round as the revised architecture says (gates biased from the bus, channels on offsets from 0 to 0.7 V). In hand runs of the whole macro on the schematic, the gain centroid of every group inside 0.1 to 1.1 V moved +0.033 to +0.042 V at slow and -0.030 to -0.043 V at fast for offsets up to 0.4 V, but only +0.013 to +0.025 V and -0.007 to -0.020 V for offsets of 0.5 to 0.7 V, whose offset shrinks 10% with VDD while their threshold shift is smaller. The curve therefore compressed at slow and stretched at fast. Weights fitted to eight offset levels from in-situ group capacitances reached 2.47, 3.38 and 4.11% wide at tt, slow and fast in the fit, and the nearest built design gave 2.51, 2.93 and 1.61% wide and 3.45, 3.28 and 2.17% fine.

## Attempt 3: VSS groups and a pMOS-follower level
The upper groups take their offset from a pMOS source follower (gate on VSS, fed by a resistor from VDD) whose level moves by under 0.01 V over the corners, so their centroids move with the VSS groups' (+0.042 and -0.041 V against +0.038 and -0.041 V). The curve then shifts by about 0.04 V instead of bending. On the schematic, one VSS and one follower group a range gave 1.59, 2.31 and 2.82% wide and 0.77, 1.52 and 0.48% fine.

The drawn core added about 100 fF of wiring and pad capacitance to the line and the gates, which lowered the frequency by 3 GHz and the spans by 40% (doc/notes/extracted-core-frequency.md). The groups were re-sized on the extracted core, a third offset (VOM, half of VOB) was tried and dropped from the coarse range, and the tails went to 1.4 mA to keep the RF swing that spreads each step. On the extracted core the resulting circuit meets every linearity and gain-ratio row at tt, slow, fast and in the six mismatch samples (runs/signoff-6185327.md): wide linearity 1.87 to 2.18% with a gain ratio of 1.26 to 1.45, fine linearity 1.26 to 2.55% with a gain ratio of 1.32 to 1.45 and a largest fine gain of 443 MHz/V at slow, and at worst 2.16% wide and 2.08% fine over the samples. At band codes 0 and 31 and at the crossings it does not yet hold everywhere (doc/notes/fine-range-over-band-codes.md, doc/notes/crossings.md). The third attempt therefore closes these rows.

The figures of attempts 2 and 3 come from hand runs of scratch decks made while the groups were sized; those decks were not kept.
