# Varactor groups at the five corners

## What happened
With the offsets held by the bandgap reference, two binding rows still failed at the new corners on the head of the main branch (commit 3ce4056), and a third one turned up when the fine range was run at slow_high:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| Wide linearity | slow_high | 3.89% | 3% |
| Largest fine gain | fast_low | 482.2 MHz/V (code 4) | 450 MHz/V |
| Fine linearity | slow_high | 3.25% (code 18) | 3% |

The figures differ from the ladder note (4.10%, 528 MHz/V and 2.93%), which were read on earlier commits of the ladder. Each figure in this note comes from `signoff sim signoff/sahwo.toml BENCH --corner C --samples 0` on the extracted core, run on the commit named or on a copy of the working tree with only layout/sahwo_core.tcl and xschem/sahwo_core.sch changed and `make netlists extracted` run again.

## Cause
Slow and slow_high share the transistors and the temperature, so every step centre sits in the same place. What differs is the amplitude: the open end swings 0.62 to 0.45 V peak per side over the wide range at slow (1.08 V) and 0.71 to 0.57 V at slow_high (1.32 V). The coarse VOB group is centred at about 1.23 V at both, beyond the range, and the wide curve uses only its lower flank, which the larger swing pulls down to about 0.6 V. The top of the curve then gains at slow_high and the bottom loses, so the curve bows.

At fast_low the same group and the fine VOB group sit near 1.0 V, with the lowest swing of the five corners (about 0.5 V), so their steps are at their sharpest. In the wide range this leaves a dip near 0.7 V between the VSS and VOB steps. In the fine range it puts the largest step (48 MHz) between VTUNE 1.0 and 1.1 V.

The fine range at slow_high rose from 23 to 38 MHz a step over VTUNE, because the fine VSS group gave little below 0.4 V while the flank of the fine VOB group carried the top.

We used a small perturbation model to choose the trials. Each group's differential capacitance against its bus came from the varactor deck of bench/varactor.py at the corner's amplitude. Weighted by cos^2 of its line node, it was added to a tank capacitance fitted to a measured curve (the fit reproduces the measured curves to about 1 fF of about 300 fF). The model and its runs were kept under build/ and not committed. It predicted changes of the fine groups well (within 0.1% of linearity and 8 MHz/V). It failed for coarse groups moved to other nodes, because their wiring moved the frequency by up to 0.2 GHz.

## Fix
The fine groups changed. The coarse groups and the tail are as before.

| Fine group | Before | After |
|---|---|---|
| VSS, line node 0 | 7 fingers, 11.4 um coupler | 7 fingers, 15.4 um coupler |
| VOM, line node 6 | 1 finger, 4.3 um coupler | removed |
| VOB, line node 10 | 12 fingers, 16.4 um coupler | 10 fingers, 15.0 um coupler |

- The larger coupler lets more of the line's swing reach the VSS group's gates, which spreads its step and adds gain below 0.4 V, mostly at slow_high.
- Two fewer VOB fingers lower the top fine step at fast_low.
- The single VOM finger added about 20 MHz/V to the fine peak at slow (VTUNE 0.5 to 0.6 V) and bowed the slow_high curve. Without it, the VSS coupler could grow without pushing slow past 450 MHz/V.

No group sits on VOM now. The ladder still makes it (its offset loop compares it with the reference), and it still reaches a port of sahwo_core.

With these fine groups the wide curve at slow_high reads 3.73% (3.89% before), so that row is still not met. The three attempts on the coarse groups and the tail are in the table below. Each one that helped slow_high broke slow or fast_low. 3.73% is the best figure from a state that keeps the other corners met.

## Attempts

Every run is `signoff sim signoff/sahwo.toml BENCH --corner C --samples 0 --out build/sim/NAME`. The command was run in the worktree for 3ce4056 and the final state, and in a copy of the tree (build/try/NAME) for each trial. Fingers are given per side. The wide rows read the curve from 0.1 to 1.1 V, and steps are the frequency falls per 0.1 V.

| Attempt | Change | Bench, corner | Result |
|---|---|---|---|
| 3ce4056 | none | tune_wide, slow_high | 3.89%, span 2234 MHz, steps 146 177 200 223 235 234 281 282 246 210 |
| 3ce4056 | none | tune_wide, slow | 2.03%, span 2353 MHz |
| 3ce4056 | none | tune_wide, fast_low | 2.29%, span 2413 MHz, steps 208 246 268 272 263 238 210 217 237 254 |
| 3ce4056 | none | tune_fine, fast_low | 482.2 MHz/V, span 375.9 MHz, 1.38%, code 4, steps 30 37 36 39 39 33 32 38 43 48 |
| 3ce4056 | none | tune_fine, slow_high | 3.25%, span 315.0 MHz, 377.0 MHz/V, code 18, steps 23 26 26 33 33 33 33 37 38 33 |
| 3ce4056 | none | tune_fine, slow | 432.6 MHz/V, span 347.3 MHz, 1.92%, code 13 |
| Wide 1 (t24) | tail 28 to 24 fingers, 1.2 mA | tune_wide, slow_high | 2.72%, met |
| Wide 1 (t24) | same | tune_wide, fast_low | 3.64%, missed |
| Wide 1 (t24) | same | tune_wide, slow | 4.13%, missed |
| Wide 2 (a1) | coarse VSS group 44 fingers; coarse VOB group moved from node 4 to node 9, 56 fingers, 36.5 um coupler | tune_wide, slow_high | 2.82%, met, f(0.6 V) up 0.18 GHz |
| Wide 2 (a1) | same | tune_wide, fast_low | 3.34%, missed |
| Wide 2 (a1) | same | tune_wide, slow | 3.41%, missed |
| Wide 3 (w3) | coarse VOB group 30 fingers on a 26.7 um coupler, new coarse group on VOM at node 5, 8 fingers, 13.8 um coupler | tune_wide, slow_high | 4.24%, missed |
| Fine 1 (fb) | fine VSS coupler 14.0 um, fine VOB 10 fingers on 15.0 um | tune_fine, fast_low | 423.2 MHz/V, span 372.6 MHz, 1.96%, code 4 |
| Fine 1 (fb) | same | tune_fine, slow_high | 3.06%, missed, span 326.0 MHz, code 17 |
| Fine 1 (fb) | same | tune_fine, slow | 451.0 MHz/V, missed, 2.00%, code 12 |
| Fine 2 (fd) | fine VSS coupler 15.4 um, fine VOM group removed, fine VOB 10 fingers on 15.0 um | tune_fine, fast_low | 434.4 MHz/V, span 359.3 MHz, 2.14%, code 7 |
| Fine 2 (fd) | same | tune_fine, slow_high | 2.24%, span 316.1 MHz, 367.6 MHz/V, code 20 |
| Fine 2 (fd) | same | tune_fine, slow | 420.2 MHz/V, span 348.3 MHz, 2.78%, code 16 |
| Final (fd) | same | tune_wide, slow_high | 3.73%, missed, span 2246 MHz, f(0.6 V) 24.412 GHz |
| Final (fd) | same | tune_wide, fast_low | 2.34%, span 2414 MHz, f(0.6 V) 23.609 GHz |

`signoff run -j 1 signoff/sahwo_core.toml` on the final state gave SIGNOFF PASS (DRC, LVS, the steady row and the layout fault).

In the first wide attempt, lower amplitude at slow_high straightened its curve. It also sharpened the steps at slow and fast_low, where the curve was already at its limit. Moving the coarse VOB group to a node with less swing in the second attempt made its flank less sensitive to the supply, but it still traded slow_high against slow and fast_low. The third attempt put part of the coarse weight on VOM. At slow_high its step falls where the curve is already steep, near 0.85 V, so it made that corner worse. The model put the best coarse sizing reachable with these offsets near 3% at slow_high and fast_low together, with no margin. A step between VOM and VOB (an offset near 0.5 V) would fill the gap at fast_low without the flank that slow_high needs. That would be a ladder change, and it is not tried here.

## What was not run
The final state was run at slow_high, fast_low and slow only. tune_fine and tune_wide at tt and fast, and tune_wide at slow, were not run on it. The same is true of steady, startup, bandcal, mode, pnoise and model in signoff/sahwo.toml, and of the mismatch samples. The fine groups are small against the tank (the fine span is about 350 MHz of a 2.3 GHz wide span), and the searched codes moved by at most 3 codes. Even so, the band search's margin at fast_low (code 7 now, 4 before) and the fine rows at tt and fast must be confirmed by the next sign-off run. runs/varactor.md still lists the old fine groups.
