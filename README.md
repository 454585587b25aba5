# Sahwo

Sahwo is a 24 GHz distributed standing-wave VCO hard macro on IHP SG13G2, the chirp LO of an FMCW radar chip. A quarter-wave differential slow-wave line is shorted to VDD at its far end. Four cross-coupled nMOS pairs along the line cancel its loss, and inversion-mode varactor groups biased at staggered ladder offsets tune it with a nearly straight frequency curve. A wide range follows VTUNE with every group; a fine range freezes the coarse groups at one of 32 band taps and tunes only the fine groups. A source-follower buffer drives the mixer LO port and the divide-by-2 input.

```
 IREF -> [sahwo_bias] -- tail gate line (always biased) ---------------+
                                     EN series switches in the tails  |
 VDD --short==sahwo_line (20 RLGC sections)=================open==[sahwo_buffer]==> route ==> LOP/LON
               pairs at 55, 70, 85, 100 % from the short   [sahwo_core]      ^ ENI (sink bias)
 [sahwo_ref] -> [sahwo_ladder] -- VOB, VOM and 32 band taps -> [sahwo_tune] <- RNG, BAND[4:0], EN, VTUNE
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the results and the main curves.

`sahwo_core` (the pairs, EN switches, tails and varactor groups) is drawn in Magic and passes DRC and LVS (`signoff run signoff/sahwo_core.toml`); every bench simulates its capacitance-only extraction. The line, bias, reference, ladder, tune and buffer blocks are simulated from their schematics, with junction areas from the kit's device subcircuits.

Every figure below comes from the sign-off run runs/signoff-9bafc34.md, worst over the five corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 85 C, bcs), slow_high (ss, 1.32 V, -40 C, bcs) and fast_low (ff, 1.08 V, 85 C, wcs) and, where the specification asks, over temperature and six fixed-seed mismatch samples, unless a corner is named. "Extracted" means the core's extracted netlist with the other blocks' schematics, and the load sits behind an estimated route.

| Figure | Specification | Result | From | Status |
|---|---|---|---|---|
| Frequency at VTUNE 0.6 V, wide range, tt | 23.75 to 24.35 GHz | 23.998 GHz | extracted | met |
| Same, every corner | 22.5 to 25.5 GHz | 23.562 to 24.363 GHz | extracted | met |
| Wide range | contains 23.75 to 24.35 GHz, span 1.6 GHz | lowest 22.43 to 23.11 GHz, highest 24.83 to 25.39 GHz, span 2.25 GHz or more | extracted | met |
| Wide linearity, nine points 0.2 to 1.0 V | 3% of span | 1.72% at tt, 2.54% at fast_low, 3.51% at slow_high | extracted | not met at slow_high (signoff/pending) |
| Wide monotonic, smallest step gain | 1 MHz/V | 1464 MHz/V | extracted | met |
| Fine span at the searched code (13, 14, 8, 18 and 6) | 300 MHz | 319 to 354 MHz | extracted | met |
| Fine largest gain | 450 MHz/V | 434 MHz/V at slow | extracted | met |
| Fine linearity | 3% of span | 2.69% at slow | extracted | met |
| Start-up, EN to 90%, 1.08 V, -40 and 85 C | 20 ns, 3 of 3 edges | 8.32 ns worst | extracted | met |
| Mode after a third-mode start | 20 to 30 GHz | 23.60 to 24.38 GHz | extracted | met |
| Swing into the load, -40 and 85 C | 400 mVpp differential | 562 mVpp at the mixer, 536 mVpp at the divider (slow, 85 C) | extracted | met |
| Power, 1.2 V, 27 C, tt | 24 mW | 12.57 mW | extracted | met |
| Mismatch, 6 fixed seeds at tt | start-up 20 ns, linearity 3% | 3.61 ns, 1.87% wide | extracted | met |
| Phase noise at 1 MHz, Leeson estimate (stretch) | -92 dBc/Hz | -96.7 to -94.0 dBc/Hz over the corners | extracted | stretch met |
| Device stress (the project's own rows), VTUNE 0.1 and 1.1 V | 1.65 V | 1.61 V at worst (VSS group, fine range, slow_high) | extracted | met |
| Model against transistors | 0.5% | 0.162% at worst (fast_low) | model and extracted | met |
| Band search on transistors, fine range at the code found | bottom 24.00 GHz at most, top 24.25 GHz at least | 23.972 to 23.991 GHz, 24.306 to 24.328 GHz | extracted | met |
| Offsets VOB and VOM over corners and six samples (the project's own rows) | within 30 mV | see runs/signoff-9bafc34.md | reference schematic | met |
| Band-calibration logic bench around the model's curves | 0 failures, 16 checks | 0 failures, 108 checks | RTL | met |
| Reset test in Icarus | no unknown output | 0 | RTL | met |
| Stock OpenROAD flow, slack at slow and fast with a 5% derate | 0 ns, 0 violations | setup 0.440 and 1.589 ns, hold 0.371 and 0.097 ns, 0 violations | routed logic | met |

The phase-noise figure is an estimate, not a periodic noise analysis: the device noise factor comes from `.noise` at the operating point, the tank's Q and resistance from the passive tank's noise peak, and the bias-resistor, ladder-offset and coarse-bus terms from `.noise` at 1 MHz times the measured tuning gains, at VTUNE 0.6 V in the wide range only. The pnoise bench prints each term (runs/signoff-9bafc34.md holds them); the estimate is -94.8 dBc/Hz at tt against an aim of -100 dBc/Hz that is not reached.

Records of the make targets, each on the extracted core and the design of commit 9bafc34: each varactor group's step centre and the offsets VOB and VOM at the five corners (runs/varactor.md; the offsets move at most 6.6 mV), band step and reach over all 32 codes and the fine range at codes 0, 16 and 31 at the five corners (runs/bands.md; the searched codes are 6 to 18, with at most 31.1 MHz a code), and the two corners of the box that the sign-off corners leave out (runs/crossings.md, every row met). runs/settling.md, settling of a point against a 20 ns run, is older: it holds three corners and the 1 to 3 ns window, and the 2 ns window rests on the tt run in doc/notes/point-window.md.

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

![Drawn core](doc/sahwo_core_layout.png)

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the repository root:

```
make steady    # netlists, then the steady bench at typical: frequency, swing, power
make tests     # pytest, the pending list, then signoff run on every configuration in signoff/
```

Both targets first use pip to install the packages in `requirements.txt` and the measurement package `sahwo` (editable) into the `python3` on the path, so a fresh virtual environment is enough. The bench scripts and tests then import `sahwo` from the working tree. The installed package follows the clone that last ran a target, so run `make install` in a clone before calling `signoff sim` there by hand.

`.ci/run` installs the Python packages and the tools' check, and runs `make tests`. In a fresh clone of commit 9bafc34 beside the shared lock, with an empty HOME, it exited 0 after 4094 s (68 min) of wall time and 461 CPU-minutes on this machine's 8 cores, ending in SIGNOFF OPEN for signoff/sahwo.toml (62 of 63 rows, wide linearity at slow_high open on the pending list; 3 of 3 faults caught) and SIGNOFF PASS for signoff/sahwo_core.toml (runs/signoff-9bafc34.md). The spec check took 3254 s and the faults 710 s. A model-only record ran beside it at low priority for part of that time. CI aims at 60 minutes now and at 30 in the end, both unmet aims on the pending list.

Longer jobs are make targets whose records go to `runs/`: `make varactor` characterises every varactor group of the core against its bus at the five corners and prints the offsets there, `make bands` runs the band codes, `make crossings` the two corners of the specification's box that the five sign-off corners leave out, and `make settling` one point against a 20 ns run. `make model-curves` fits the Verilog-A model at the five corners (model/curves, committed), and `make chirps` and `make band-codes` sweep VTUNE and every band code on the model (doc/model.md). `make layout` draws the core (build/layout/sahwo_core.gds) and `make extracted` writes its extracted netlist, with each set of parallel fingers as one instance (doc/notes/extracted-core-cpu.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: core, bias, reference, ladder, tune, buffer |
| layout/ | the core's Magic Tcl script and the extracted netlist's finger merge |
| spice/ | top level `sahwo`, the line model `sahwo_line` and the bench load `sahwo_load` |
| bench/ | ngspice decks with their Python post scripts, Icarus testbenches of the band calibration |
| rtl/ | band-calibration logic `sahwo_bandcal` (SystemVerilog) |
| flow/ | the stock OpenROAD flow's configuration, SDC and figures script for `sahwo_bandcal` |
| model/ | Verilog-A model `sahwo_vco.va` and its fitted curves, written by `make model-curves` |
| sahwo/ | measurement package (frequency, swing, power, tuning figures, start-up) |
| tests/ | pytest for the measurement package, planted faults |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| doc/ | design review table and design notes |
| runs/ | records of long make targets and timings |
