# Crossings of supply, temperature and the passives

`make crossings` (runs/crossings.md) runs steady, tune_wide, tune_fine, startup, mode and the band bench at codes 0 and 31, once each, at four crossings: ss at -40 C and 1.32 V (ss_cold_high), ff at 85 C and 1.08 V (ff_hot_low), ff at 85 C and 1.32 V with the passives' wcs (ff_wcs), and ss at -40 C and 1.08 V with bcs (ss_bcs). The start-up rows set their own supply and temperatures (1.08 V, -40 and 85 C), so there the crossings differ from the corners only in process and passives. The steady runs exit 1 at every crossing only because function_typical is a row of the typical corner alone; function_corners, swing and power are met at all four.

## What failed, and what was done

**ff_hot_low, fine range at VTUNE 1.1 V: mended.** The fine range jumped 172 MHz between VTUNE 1.0 and 1.1 V, a largest fine gain of 1723 MHz/V against 450. At 1.08 V supply VTUNE 1.1 V sits above VDD, the gate of the off wide-range pMOS switch, and its leakage flowed into VC through the coarse-bus filter's 500 k: the band bench at code 0 read VC at 0.341, 0.346 and 0.411 V for VTUNE 0.9, 1.0 and 1.1 V (`signoff sim build/crossings.toml band --corner ff_hot_low --at code=0 --at vt=0.9,1.0`). The wide-range switch is now two transmission gates in series, whose middle a small gate holds on FILT in the fine range, so that the leakage flows into the band tree. With it, the same crossing gives a fine span of 385 MHz, a largest gain of 441 MHz/V and 1.73% linearity (`signoff sim build/crossings.toml tune_fine --corner ff_hot_low`), band code 0 at 24.100 GHz with VC at 0.342 V and code 31 at 23.108 GHz, and the wide range at tt is unchanged (22.895 to 25.238 GHz, 1.87% linearity). runs/crossings.md was made before this change.

**ss_cold_high, linearity: listed.** Wide linearity 3.31% and fine linearity 3.35% against 3%. The follower's offset VOB is set by its current from a resistor to VDD, so it rises about 0.065 V at 1.32 V. At the three corners the supply moves with the threshold (slow is cold at 1.08 V, fast hot at 1.32 V), and the two effects cancel to -0.003 V; at this crossing they add. A level that follows the varactors' threshold and not the supply is the next attempt.

**Band reach at the passives' crossings: listed.** The band taps are IREF times rppd, and IREF is a fixed 100 uA from the bench, so the taps move with the passives against the transistors that set the search voltage. At ff_wcs code 0 gives 23.928 GHz at VTUNE 1.1 V (VC 0.422 V), already below the search's threshold of 23.995 GHz, so the search ends on code 0 with no code to spare; at ss_bcs code 31 gives 24.141 GHz (VC 0.649 V), above the threshold, so no code reaches it. At ss_cold_high code 31 gives 23.948 GHz, which leaves one code to spare against two. Widening the taps' reach to cover the passives' spread as well would take the band step past 40 MHz; a tap current that follows rppd is the next attempt.

**Met at every crossing:** wide span 2.17 GHz or more, wide gain ratio 1.57 at worst, fine span 323 MHz or more, start-up 9.0 ns at worst with 3 of 3 edges, the mode rows, swing 684 mVpp or more, power 16.7 mW at most and every stress row (1.60 V at worst, on a VSS group at ss_cold_high).
