# The fine range at band codes 0 and 31

## What happened
The sign-off rows hold the fine range at band code 16, where every corner meets them on the extracted core. Until the band search exists, codes 0, 16 and 31 stand for whatever code it will pick, against targets of a 320 to 370 MHz span and a largest step of at most 1.15 times the average, inside the specification's 450 MHz/V and 3%. `make bands` (runs/bands.md) misses eleven of these at the three codes:

| Corner | Code | Span | Largest gain | Largest over average step | Linearity |
|---|---|---|---|---|---|
| tt | 0 / 16 / 31 | 356 / 350 / 329 MHz | 412 / 400 / 394 MHz/V | 1.158 / 1.144 / 1.196 | 1.94 / 1.79 / 2.07 % |
| slow | 0 / 16 / 31 | 367 / 368 / 360 MHz | 484 / 443 / 462 MHz/V | 1.318 / 1.203 / 1.288 | 3.19 / 2.55 / 3.02 % |
| fast | 0 / 16 / 31 | 354 / 343 / 317 MHz | 394 / 402 / 360 MHz/V | 1.116 / 1.172 / 1.134 | 0.79 / 1.22 / 1.86 % |

At slow the largest gain passes 450 MHz/V and the linearity 3% at both ends of the band; at fast the span at code 31 is 3 MHz short of 320 MHz. The band step (at most 35 MHz) and the reach (the search ends on codes 17, 24 and 8 at tt, slow and fast, with at least 7 codes to spare at each end) meet their targets.

## At the searched code
`tune_fine` now runs the band search first and measures the fine range at the code it picks (runs/bandcal.md). At tt (code 17) every row is met, with 405.8 MHz/V, 1.84% and a largest step 1.16 times the average, and so it is at fast (code 8), with 375.5 MHz/V, 0.87% and 1.09. At slow (code 24) the largest gain is 469.5 MHz/V against the specification's 450, from a 47.0 MHz step between VTUNE 0.6 and 0.7 V, with 2.48% linearity and a largest step 1.27 times the average. Code 24 sits between codes 16 and 31 and reads worse than both (443 and 462 MHz/V), so codes 0, 16 and 31 did not bound the searched code. fine_gain_max is listed in signoff/pending with this figure.

## Cause
At slow every step centre moves up by 0.07 to 0.085 V (runs/varactor.md). With the first sizes, the fine group on VOB, the largest, is centred at 1.23 V at slow, beyond the 1.1 V end of the range, and changes by only 3.0 fF inside it against 4.2 fF at tt, while the fine group on VSS, centred at 0.50 V, changes by 6.4 fF. The fine gain then gathers on the lower group's step, so the largest step grows against the average at slow at every code. At code 0 the whole tank sits about 0.5 GHz higher than at code 16, and the fine gain grows with it. At fast and code 31 the tank sits lowest, and the span falls with it.

## Fix
The fine groups were resized from 7 / 2 / 9 to 7 / 1 / 12 fingers (VSS, VOM and VOB groups), which brings the largest gain at slow to 439.4 MHz/V at the searched code (doc/notes/fine-gain-at-slow.md, runs/fine-groups.md). The table above and runs/bands.md were made with the first sizes and were not run again for the new ones, so the targets at codes 0 and 31 stay open.

The figures come from runs/bands.md. Its runs were made with the coarse-bus filter at 4 x 12.2 pF. The filter is now 4 x 15 pF; it holds VC at a DC level the change does not move and is a short at the oscillation frequency.
