# Sahwo

Sahwo is a 24 GHz distributed standing-wave VCO hard macro on IHP SG13G2, the chirp LO of an FMCW radar chip. A quarter-wave differential slow-wave line is shorted to VDD at its far end. Four cross-coupled nMOS pairs along the line cancel its loss, and inversion-mode varactor groups biased at staggered ladder offsets tune it with a nearly straight frequency curve. A wide range follows VTUNE with every group; a fine range freezes the coarse groups at one of 32 band taps and tunes only the fine groups. A source-follower buffer drives the mixer LO port and the divide-by-2 input.

```
 IREF -> [sahwo_bias] -- tail gate line (always biased) ---------------+
                                                  EN series switches  |
 VDD --short==sahwo_line (20 RLGC sections)=================open==[sahwo_buffer]==> LOP/LON
               pairs at 55, 70, 85, 100 % from the short   [sahwo_core]      ^ ENI
 VDD -> [sahwo_ladder] -- offsets and 32 band taps -> [sahwo_tune] <- RNG, BAND[4:0], EN, VTUNE
```

## Results

Every figure below comes from the schematic (no block is drawn yet), with junction areas from the kit's device subcircuits and estimated wire loads.

All figures are from the sign-off run on the schematic at commit c94b601 (runs/signoff-schematic-c94b601.md), worst over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C), unless a corner is named.

| Figure | Specification | Result (schematic) | Status |
|---|---|---|---|
| Frequency at VTUNE 0.6 V, wide range, tt | 23.75 to 24.35 GHz | 24.10 GHz | met |
| Same, every corner | 22.5 to 25.5 GHz | 23.49 to 24.78 GHz | met |
| Wide range | contains 23.75 to 24.35 GHz, span 1.6 GHz | 22.40 to 24.81 GHz at fast, 23.30 to 25.72 GHz at slow, span 2.41 GHz or more | met |
| Wide linearity, nine points 0.2 to 1.0 V | 3% of span | 2.53% at tt, 6.57% at slow | missed at slow and fast |
| Wide gain ratio | 2.5 (stretch 1.8) | 1.47 at tt, 2.12 at slow | met (stretch missed) |
| Fine span, band code 16 | 300 MHz | 326 to 353 MHz | met |
| Fine largest gain | 450 MHz/V | 434 at tt, 473 at slow | missed at slow |
| Fine linearity | 3% of span | 2.39% at tt, 8.32% at slow | missed at slow and fast |
| Fine gain ratio | 2.5 (stretch 1.8) | 1.49 at tt, 2.67 at slow | missed at slow |
| Start-up, EN to 90%, 1.08 V, -40 and 85 C | 20 ns, 3 of 3 edges | 2.25 ns worst, 3 of 3 edges | met |
| Mode after a third-mode start | 20 to 30 GHz | 23.30 to 24.63 GHz | met |
| Swing into the load, -40 and 85 C | 400 mVpp differential | 959 mVpp worst | met |
| Power, 1.2 V, 27 C, tt | 24 mW | 14.6 mW | met |
| Mismatch, 6 fixed seeds at tt | start-up 20 ns, linearity 3%, gain ratio 2.5 | 1.47 ns, 2.58% wide, 2.52% fine, ratios 1.48 and 1.50 | met |
| Phase noise at 1 MHz, Leeson estimate (stretch) | -92 dBc/Hz | -91.5 at tt, -88.7 at slow, -94.4 at fast (dBc/Hz) | stretch missed at tt and slow |
| Model agreement, band calibration, logic and flow rows | | | not built |

The phase-noise figure is an estimate, not a periodic noise analysis: the device noise factor comes from `.noise` at the operating point, the tank's Q and resistance from the passive tank's noise peak, and the bias-resistor and ladder terms from `.noise` at 1 MHz times the measured tuning gains. The pnoise bench prints each term.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the repository root:

```
make steady    # netlists, then the steady bench at typical: frequency, swing, power
make tests     # pytest, the pending list, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages and runs `make tests`. The whole of `.ci/run` in a fresh clone with an empty HOME took 27 min 49 s of wall time and 199 CPU-minutes on this machine's 8 cores at commit 5023672, ending in SIGNOFF OPEN with every open item on the pending list.

Longer jobs are make targets whose records go to `runs/`: `make varactor` characterises both varactor types against the tuning bus at all three corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: core, bias, ladder, tune, buffer |
| spice/ | top level `sahwo`, the line model `sahwo_line` and the bench load `sahwo_load` |
| bench/ | ngspice decks with their Python post scripts |
| sahwo/ | measurement package (frequency, swing, power, tuning figures, start-up) |
| tests/ | pytest for the measurement package, planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| doc/ | design review table and design notes |
| runs/ | records of long make targets and timings |
