# Ladder offsets and band taps over the five corners

## What happened
The specification's box added two corners, slow_high (ss, 1.32 V, -40 C, bcs) and fast_low (ff, 1.08 V, 85 C, wcs). The first ladder failed at both:
- Its offset VOB was the level of a pMOS follower fed by 550 ohm from VDD, so it followed the supply. An operating point of the first ladder's netlist gave VOB = 0.683, 0.680, 0.680, 0.761 and 0.593 V at tt, slow, fast, slow_high and fast_low.
- Its band taps were IREF times rppd, so they moved with the sheet value against the transistors. At fast_low the band search ended on code 0 with no code above 23.994 GHz (`signoff sim build/scratch/old.toml tune_fine --corner fast_low`, the first ladder in a scratch copy of the configuration), and runs/crossings.md shows the same at the passives' crossings.

## Cause
The supply reached VOB through the follower's feed resistor, and nothing in the taps followed the lv threshold that sets the coarse-bus voltage the band search needs. With VOB held at 0.683 V by ideal sources, the band bench put that voltage at 0.570, 0.674, 0.431, 0.744 and 0.376 V over the five corners, with a coarse gain of 2.15, 2.42, 2.05, 2.41 and 2.33 GHz/V there (scratch configuration with an ideal ladder, two codes bracketing each corner). At 2.42 GHz/V, 40 MHz a code is 16.5 mV of tap step.

## Fix
The ladder now holds its own reference, sahwo_ref, and the string sits on a replica of the varactors:
- A current-mode bandgap (pnpMPA, 1 to 8, rppd R1 and R2) sets a branch current of about 12 uA at 27 C. Its amplifier is biased from the bandgap itself, and a start-up pulls the mirror gates down until the pnps conduct. R2B is 2% shorter than R2A, so with both pnps off the amplifier always raises the current. The ratio is now 1 to 24, and the start-up now waits until Q1 conducts (Reference offsets under mismatch, and a start-up that waits for the pnps).
- One branch current flows through two equal rppd (RS1, RS0), which gives S = 0.683 V and its half SH. A slow amplifier compares VOM, the half of VOB made by the 2 k + 2 k divider, with SH and drives the gate of the 400 um by 0.5 um follower, which is fed by 1.3 k of rppd from VDD. Its 15 pF output cap sets the loop's crossover at 3 to 6 kHz, so the bandgap and the amplifier are far below the follower's own noise at 1 MHz.
- Two branch currents flow down the string of 31 rppd of 500 ohm and a 5.2 k base into an lv nMOS of 80 um by 0.3 um at 0.1 uA a square. T0 then follows the varactors' threshold (+0.10 V at slow, -0.09 V at fast), and the step is the current times rppd, about 12 mV at every corner. T0 sees about 6 kohm, as in the first ladder.

Every level is a branch current times rppd of the same kind, so the sheet value cancels. The reference has no EN input and stays on while EN is low, like the bias mirror. VBN still reaches the ladder but is not used. The ladder draws 0.38 to 0.85 mW, against 0.8 to 1.8 mW for the first ladder at its operating point (hand run).

## Results
Each figure comes from `signoff sim signoff/sahwo.toml BENCH --corner C` on the circuit of commit e716eb5, except where a row names 65a991a. That commit had the string on one branch current (1.0 k units) and the same offsets, and its VOB and VOM match e716eb5 to 0.01 mV in ref_startup, so its wide curves and offset noise stand.

| Figure | tt | slow | fast | slow_high | fast_low |
|---|---|---|---|---|---|
| VOB, V (ref_startup) | 0.6836 | 0.6832 | 0.6879 | 0.6839 | 0.6812 |
| VOM, V (ref_startup) | 0.3418 | 0.3416 | 0.3439 | 0.3419 | 0.3406 |
| T0, V (ref_startup) | 0.375 | 0.472 | 0.285 | 0.479 | 0.276 |
| Tap step, mV (ref_startup) | 12.21 | 11.94 | 12.44 | 12.19 | 12.23 |
| Settling after the supply, us (ref_startup) | 156 | 151 | 151 | 90 | 241 |
| Ladder power, mW (ref_startup) | 0.58 | 0.39 | 0.83 | 0.85 | 0.38 |
| Core loop phase margin, deg (ref_loop) | 73.1 | 70.7 | 74.6 | 70.0 | 75.2 |
| Offset loop phase margin, deg (ref_loop) | 92.2 | 92.3 | 92.2 | 92.5 | 92.5 |
| Searched band code (bandcal) | 17 | 17 | 12 | 22 | 9 |
| Fine range after the search, GHz (bandcal) | 23.969 to 24.312 | 23.991 to 24.346 | 23.990 to 24.336 | 23.991 to 24.304 | 23.966 to 24.351 |
| Ladder term at 1 MHz, dBc/Hz (pnoise; slow and fast on 65a991a) | -99.64 | -99.66 | -98.84 | | |
| Wide linearity, % (tune_wide --samples 0, on 65a991a) | 1.87 | 2.19 | 1.75 | 4.10 | 2.75 |
| Fine linearity, % (tune_fine --samples 0) | | | | 2.93 | 1.70 |
| Largest fine gain, MHz/V (tune_fine --samples 0) | | | | 373 | 528 |

VOB stays within +4 and -3 mV of its mean (0.684 V) and VOM within +2 and -1 mV of its own. The pnoise bench gave a ladder term of -97.57 dBc/Hz at tt on the first ladder (commit 5ada5c1). Between neighbouring codes the band bench read at most 31 MHz at codes 0, 1, 30 and 31 at slow, slow_high, fast and fast_low (`signoff sim build/records.toml band --at code=0,1,30,31`, on 65a991a), and the bandcal probes read 26 to 31 MHz around each searched code. At tt the wide curve is unchanged (22.890 to 25.223 GHz, 1.87%), and the steady point reads 24.108 GHz and 12.29 mW for the whole macro.

The model bench at slow still agrees (0.20%), but its bus settling is now 437.5 us against 428.1 us in the model bench of ba723ac (the curves committed at the time held 421.1 us), and the likely cause is that the taps at slow now sit 0.13 V higher, where the band tree's transmission gates are weakest. The band-calibration logic waits 450 us, so the margin has shrunk from 5% to 3%. The curves refitted on the merged design (`make model-curves` on commit 9bafc34) give 430 us at slow.

## Still open: wide linearity at slow_high
Holding VOB still does not straighten the wide curve at slow_high. The curve bows (least-squares residuals of -78 MHz at 0.2 V and +51 MHz at 0.6 V), and raising VOB there is what straightens it. Runs of tune_wide at slow_high with `--samples 0`:

| Offsets at slow_high | Wide linearity | Run |
|---|---|---|
| VOB 0.684 V, VOM 0.342 V (this ladder) | 4.10% | signoff/sahwo.toml |
| VOB 0.713 V, VOM 0.357 V (ideal sources, +30 mV) | 3.66% | scratch configuration, ideal ladder |
| VOB 0.761 V, VOM 0.380 V (first ladder) | 2.94% | scratch configuration, first ladder |

The row needs VOB about 75 mV above its typical value at slow_high, while slow, at the same temperature and 1.08 V, meets it at 0.683 V (2.19%). The ladder cannot give both that and offsets within 30 mV of their mean, so the choice between them, or a change to the VOB groups, is left open.

The offsets stay where they are. Three attempts on the coarse groups and the tail did not meet the row without breaking slow or fast_low, and it stays unmet at 3.73% (doc/notes/core-groups-five-corners.md).

## Largest fine gain at fast_low
At fast_low the last fine step (VTUNE 1.0 to 1.1 V, above the 1.08 V supply) is 53 MHz, 528 MHz/V against 450. This is not the offsets: with ideal taps at 0.38 V, `tune_fine_code` at code 4 read 498 MHz/V with VOB at 0.593 V and 490 MHz/V with VOB at 0.683 V (scratch configurations). The leakage of the range switches into the selected tap adds the rest. On 65a991a, whose taps had twice the resistance, the band bench at code 9 read the coarse bus at 0.3852 V at VTUNE 1.0 V and 0.3888 V at 1.1 V, and tune_fine read 565 MHz/V.

Met by resizing the fine groups: 434 MHz/V at fast_low (code 7), with the fine linearity at slow_high brought from 3.25% to 2.24% at the same time (doc/notes/core-groups-five-corners.md).

The scratch configurations and the hand-run decks (ideal offsets, the first ladder's netlist) lived under build/ and were not kept.
