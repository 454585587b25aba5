# Fine gain over 450 MHz/V at slow

## What happened
Once tune_fine measured the fine range at the code that the band search picks, the slow corner (code 24) read a largest fine gain of 469.5 MHz/V against the specification's 450, from a 47.0 MHz step between VTUNE 0.6 and 0.7 V (runs/bandcal.md). This was the first recorded attempt at the row at the searched code; at code 16 the same circuit read 443 MHz/V.

## Cause
At slow every varactor step moves up by 0.07 to 0.085 V (runs/varactor.md). The VOB fine group's step then sits at 1.23 V, above the range, so the fine gain inside it comes mostly from the VSS group (centre 0.50 V) and the VOM group (0.87 V), whose steps overlap between 0.5 and 0.8 V. The largest step lands there.

## Attempts
Every attempt resized only the three fine groups, kept each coupler's area per finger, and was measured with tune_fine at the searched code on the extracted core (runs/fine-groups.md, fingers given as VSS / VOM / VOB, first circuit 7 / 2 / 9).

1. Weight moved from the VSS group to the VOM group (5 / 5 / 9 and 6 / 4 / 9), meant to fill the middle of the range. It failed. The VOM step is broad and adds gain from 0.4 V upwards, so the slow peak rose to 474 and 479 MHz/V, and the linearity fell to 4.2 to 6.7%.
2. A smaller VSS group (6 / 2 / 9, then 6 / 2 / 11 and 6 / 2 / 12 with a larger VOB group). The slow peak fell to 424 to 437 MHz/V, but the span at tt fell to 312 MHz, and every larger VOB group that won the span back pushed the tt linearity to 2.97 and 3.28%.
3. A smaller VOM group and a larger VOB group with the VSS group kept (7 / 1 / 11 and 7 / 1 / 12). The VOM group's share of the slow peak goes, and the VOB group lifts the top of the range where the slow curve was flattest. Both meet every fine row at the three corners. 7 / 1 / 12 is taken, because its slow linearity is 2.50% against 2.87%.

## Fix
The fine groups are now 7 / 1 / 12 fingers, with couplers of 11.4, 4.3 and 16.4 um. At the searched codes 17, 24 and 8 the largest fine gain is 405.4, 439.4 and 417.8 MHz/V at tt, slow and fast, the span 344 to 356 MHz and the linearity 1.55, 2.50 and 1.68% (runs/fine-groups.md). The margin to 450 MHz/V is 2.4% at slow. A wider margin needs a step below the VSS group's at slow, which no offset of the ladder gives.

The sign-off run of commit ba723ac (runs/signoff-ba723ac.md) gives the same figures at the three corners and in the six mismatch samples.
