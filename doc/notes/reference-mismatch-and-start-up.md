# Reference offsets under mismatch, and a start-up that waits for the pnps

## Design
sahwo_ref is a current-mode bandgap whose branch current, times rppd, gives S = 0.683 V and its half SH. The offset loop copies S into VOB and VOM = VOB / 2, and two branch currents feed the band string. The PTAT share of the current is (kT/q ln N + Vos) / R1, where Vos is the core amplifier's input offset, so Vos reaches S multiplied by about 2 RS / R1. The offset rows hold VOB and VOM within 30 mV of their typical values.

The block now has:
- An emitter ratio of 24 (Q2[23:0]) with R1 at 15.1 k, so the PTAT current is unchanged and a millivolt at the amplifier's input moves VOB by 4.3 mV instead of 6.2 mV.
- An input pair (MI1, MI2) of 32 um by 2 um, four times the area of the first, at the same length.
- Four times the area in the devices whose ratios set VOB directly: the mirror (MA, MB, MPS and MPT, 10 um by 4 um fingers), the offset amplifier (MQ 4 um by 32 um, MK 1 um by 40 um) and the resistors RS (1 um by 108 um) and RM (4 um by 31 um). RS is trimmed so that VOB stays at 0.683 V at tt.
- A start-up that releases only once Q1 conducts. R2A is split at a third (AT). MY copies a quarter of the branch current into RY (1.08 times R2A), so Y sits at 0.81 times AT while the pnps are off. Once Q1 conducts, A stops at VEB while the current rises 1.5 to 2.3 times, and Y passes AT by a third or more. A small comparator (MC1, MC2 on MTC's 0.15 uA, loads MKC1, MKC2) raises Z, and X can fall only through MD and ME in series, that is when A is above an nMOS threshold and Z is high. MD alone still lifts the start-up from a dead core.

## What happened
Over 30 mismatch samples VOB spread from 0.654 to 0.709 V at tt (sigma 13.9 mV), and one sample at fast_low read 0.652 V, below the 0.653 V row. The offset rows ran no samples, so they did not see it.

The first start-up released when A passed 0.19 to 0.39 V, with both pnps still off. From there only the 2% difference of R2A and R2B (about 4 mV) pushed the core on. A source of -6 mV in series with MI2's gate at fast_low held the core in a state with the pnps off (A 0.21 V, VOB 0.382 V, X 0.11 V), and ref_startup, which ran the nominal circuit only, could not show it.

## Cause
We split the VOB spread at tt by giving mismatch to one group of devices at a time (kit instance parameter mm_ok, other devices at nominal, reference and ladder alone on a 10 us ramp):

| Devices with mismatch | VOB sigma, first circuit | VOB sigma, this circuit |
|---|---|---|
| Input pair MI1, MI2 | 10.1 mV | 2.1 mV |
| Offset amplifier MQ, MK | 3.4 mV | 2.0 mV |
| Mirror MA, MB | 3.7 mV | 1.1 mV |
| RS1, RS0 | 2.8 mV | 1.5 mV |
| R1, R2A, R2B | 1.4 mV | 1.3 mV |
| Loads ML1, ML2 | 2.4 mV | 0.8 mV |
| MPS against MA | 2.3 mV | 0.8 mV |
| RM divider | 1.7 mV | 0.9 mV |
| Tails MPN, MNN, MT, MT2 | 0.3 mV | 0.3 mV |
| All | 10.2 mV | 4.3 mV |

The first circuit's figures come from 30 seeds and this circuit's from 20. These seeds are not the sign-off's, so the totals sit below the 30-sample figures under Results. Before the mirror was enlarged (MA, MB, MPS and MPT at 2 um, everything else as now), all devices together gave 5.8 mV over 30 seeds, with 2.1 mV from MA and MB and 1.6 mV from MPS. The input pair dominated the first circuit because of the gain of 6.2. The rest sets VOB almost directly, which is why the mirror, RS, RM and the offset amplifier were enlarged as well. The scratch decks lived under build/ and were not kept.

The low start-up state exists because the pnps' conduction was never sensed: the release compared A with an nMOS threshold, and A in the off state rises up to VEB, the same level that it holds in operation.

## Fix
The sizes and the start-up are described under Design. ref_startup is now a command bench. It writes a copy of sahwo_ref with a source in series with MI2's gate (sahwo_ref_offset) and a copy of sahwo_ladder that holds it, and runs in one deck:
- the nominal ladder on the 10 us power-up and the brown-out (supply off for 100 us) after it,
- a nominal ladder on a 1 ms ramp from zero,
- +10 mV and -10 mV copies on each of the two supplies.

It prints the settling of each case, the final levels of the nominal ladder, and the lowest and highest VOB of the offset copies at the end of each case. The new row ref_offset_start holds the lowest at 0.6 V or more at every corner, and the four offset rows and the band-step row now take six fixed-seed mismatch samples at each corner. A run of ref_startup takes about 10 s, so the samples add about 6 CPU-minutes to the sign-off.

## Results
Rows at the five corners, nominal, from `signoff sim -j 2 signoff/sahwo.toml ref_startup --corner C --samples 6 --out build/sim/su3_C` and `signoff sim -j 2 signoff/sahwo.toml ref_loop --corner C --out build/sim/loop2_C`:

| Figure | tt | slow | fast | slow_high | fast_low |
|---|---|---|---|---|---|
| VOB, V | 0.6837 | 0.6790 | 0.6901 | 0.6806 | 0.6841 |
| VOB, first circuit, V | 0.6836 | 0.6832 | 0.6879 | 0.6839 | 0.6812 |
| VOM, V | 0.3418 | 0.3395 | 0.3450 | 0.3403 | 0.3421 |
| T0, V | 0.3752 | 0.4727 | 0.2854 | 0.4791 | 0.2766 |
| Tap step, mV | 12.25 | 11.97 | 12.48 | 12.22 | 12.28 |
| VOB over 6 samples, V | 0.6777 to 0.6907 | 0.6730 to 0.6868 | 0.6842 to 0.6965 | 0.6747 to 0.6885 | 0.6783 to 0.6904 |
| Settling, power-up / brown-out / 1 ms ramp, us | 162 / 41 / 138 | 156 / 47 / 127 | 157 / 112 / 134 | 93 / 21 / 113 | 250 / 197 / 187 |
| Lowest and highest VOB with -10 and +10 mV, V | 0.640, 0.726 | 0.635, 0.722 | 0.647, 0.733 | 0.639, 0.723 | 0.641, 0.726 |
| Ladder power, mW | 0.586 | 0.394 | 0.837 | 0.863 | 0.384 |
| Core loop phase margin, deg | 67.3 | 60.5 | 71.2 | 61.7 | 70.5 |
| Offset loop phase margin, deg | 91.3 | 91.5 | 91.2 | 91.6 | 91.8 |

The first circuit's core loop had 70.0 to 75.2 degrees. The larger mirror adds capacitance on P, and CC (2.4 pF) is unchanged.

Mismatch over 30 samples, from `signoff sim -j 2 signoff/sahwo.toml ref_startup --corner C --samples 30` (this circuit in build/sim/mc30_C, the first circuit from a clean export of commit 754acfc):

| Corner | Circuit | VOB range, V | VOB sigma | VOM sigma | T0 sigma | T31 sigma |
|---|---|---|---|---|---|---|
| tt | first | 0.6544 to 0.7095 | 13.9 mV | 7.1 mV | 3.3 mV | 10.5 mV |
| tt | this | 0.6731 to 0.6915 | 4.7 mV | 2.3 mV | 1.5 mV | 3.7 mV |
| fast_low | first | 0.6519 to 0.7061 | 13.7 mV | 7.0 mV | 3.4 mV | 10.6 mV |
| fast_low | this | 0.6736 to 0.6919 | 4.6 mV | 2.3 mV | 1.5 mV | 3.7 mV |

The window of 30 mV is now 6.4 sigma wide, and the corners take +6.4 and -4.7 mV of it.

Start-up against a source in series with MI2's gate, reference and ladder alone on a 10 us ramp, 1 ms run (scratch decks under build/, not kept):

| Offset | tt | slow | fast | slow_high | fast_low |
|---|---|---|---|---|---|
| -6 mV, first circuit | | | | | pnps off, VOB 0.382 V |
| -6 and -10 mV, first circuit with this start-up | | | | | starts |
| -30, -20, +20 and +50 mV | starts | starts | starts | starts | starts |
| -50 mV | conducts, start-up held on | conducts, start-up held on | starts | conducts, start-up held on | starts |

Beyond -30 mV at tt, slow and slow_high, the PTAT voltage across R1 falls so far that the comparator does not release, but the core conducts and no state with the pnps off remains.

The band search and the noise of the offsets at tt, this circuit from `signoff sim -j 2 signoff/sahwo.toml BENCH --corner tt` (build/sim/bandcal2_tt and pnoise2_tt), the first circuit from the same command in a clean export of commit 754acfc:

| Figure at tt | First circuit | This circuit |
|---|---|---|
| Searched band code (bandcal) | 12 | 12 |
| Fine range at that code, GHz (bandcal) | 23.977 to 24.316 | 23.975 to 24.314 |
| Ladder term at 1 MHz, dBc/Hz (pnoise) | -99.88 | -99.92 |
| Leeson estimate at 1 MHz, dBc/Hz (pnoise) | -95.50 | -95.52 |

The whole macro draws 13.48 mW at tt against the 24 mW row (`signoff sim -j 2 signoff/sahwo.toml steady --corner tt`, build/sim/steady_tt). The reference itself draws 6 uA more than before (MY and the comparator).

A DC operating point of the reference and ladder alone lands in the right state at every corner (VOB 0.679 to 0.690 V), as the transient does, so the benches that start from the operating point see the same levels.

## Not done
- The mismatch rows run six samples at each corner. The 30-sample spreads above were run by hand at tt and fast_low only.
- The start-up margin beyond 10 mV comes from the scratch runs above, on the 10 us ramp only. The bench keeps 10 mV on all three supply cases.
- The phase margins were not run over mismatch.
