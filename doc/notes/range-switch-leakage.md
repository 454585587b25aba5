# Range-switch leakage into the selected tap

## What happened
At fast_low the largest fine gain was 482 MHz/V against 450, from the last step (VTUNE 1.0 to 1.1 V, 48 MHz) at the searched code 4. A review of the merged design found that part of that step was the coarse bus moving, not the fine groups.

## Cause
In the fine range the first wide-range switch is off, but its pMOS (MPW, 40 um, gate on VDD) conducts once VTUNE rises above VDD, which fast_low's 1.08 V supply allows. The switch's middle node was held on FILT, so that current flowed through the fine-range switch and the band tree into the selected tap, whose source resistance is 6.6 to 22 kohm. Operating points of the bias, ladder and tune blocks at fast_low (review scratch deck, code 9, VTUNE through 2 kohm) gave 0.6, 9.6, 36.6 and 138.8 nA in MPW at VTUNE 0.9, 1.0, 1.05 and 1.1 V, and VC 386.34, 386.48, 386.91 and 388.51 mV. The 2.0 mV rise over the last step is about 4.7 MHz at the coarse gain of 2.33 GHz/V.

## Fix
The hold switch (MNS, MPS) now ties the middle node to VOM instead of FILT, and sahwo_tune takes VOM as a port. VOM is held by the reference's follower and divider, so the leakage no longer reaches a tap. VOM (0.34 V) lies below or near every tap, so both devices of the second switch stay off with their gate-source voltage at or below zero, and the coarse bus sees only their subthreshold current, which does not depend on VTUNE. In the wide range the hold switch is off as before.

## Result
`signoff sim -j 2 signoff/sahwo.toml tune_fine --corner fast_low --samples 0` on the working tree on top of commit 754acfc: searched code 4, fine range 23.992 to 24.364 GHz (371.9 MHz), largest fine gain 444.98 MHz/V, linearity 1.40%, against 482 MHz/V, 376 MHz and 1.38% on the merged tree before the change (the review's run of the same bench).
