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

Every figure below comes from the sign-off run runs/signoff-ba723ac.md, worst over the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) and, where the specification asks, over temperature and six fixed-seed mismatch samples, unless a corner is named. "Extracted" means the core's extracted netlist with the other blocks' schematics.

| Figure | Specification | Result | From | Status |
|---|---|---|---|---|
| Frequency at VTUNE 0.6 V, wide range, tt | 23.75 to 24.35 GHz | 24.11 GHz | extracted | met |
| Same, every corner | 22.5 to 25.5 GHz | 23.80 to 24.36 GHz | extracted | met |
| Wide range | contains 23.75 to 24.35 GHz, span 1.6 GHz | lowest 22.63 to 23.13 GHz, highest 24.96 to 25.52 GHz, span 2.33 GHz or more | extracted | met |
| Wide linearity, nine points 0.2 to 1.0 V | 3% of span | 1.86% at tt, 2.16% at slow | extracted | met |
| Wide gain ratio | 2.5 (stretch 1.8) | 1.24 to 1.45 | extracted | met (stretch met) |
| Wide monotonic, smallest step gain | 1 MHz/V | 1644 MHz/V | extracted | met |
| Fine span at the searched code (17, 24 and 8 at tt, slow and fast) | 300 MHz | 344 to 356 MHz | extracted | met |
| Fine largest gain | 450 MHz/V | 405 at tt, 439 at slow, 418 at fast (MHz/V) | extracted | met |
| Fine linearity | 3% of span | 1.55% to 2.50% (slow) | extracted | met |
| Fine gain ratio | 2.5 (stretch 1.8) | 1.27 to 1.45 | extracted | met (stretch met) |
| Fine monotonic, smallest step gain | 1 MHz/V | 239 MHz/V | extracted | met |
| Start-up, EN to 90%, 1.08 V, -40 and 85 C | 20 ns, 3 of 3 edges | 8.63 ns worst, 3 of 3 edges | extracted | met |
| Mode after a third-mode start | 20 to 30 GHz | 23.83 to 24.38 GHz | extracted | met |
| Swing into the load, -40 and 85 C | 400 mVpp differential | 689 mVpp worst | extracted | met |
| Power, 1.2 V, 27 C, tt | 24 mW | 12.95 mW | extracted | met |
| Mismatch, 6 fixed seeds at tt | start-up 20 ns, linearity 3%, gain ratio 2.5 | 3.29 ns, 2.07% wide, 1.96% fine, ratios 1.36 and 1.31 | extracted | met |
| Phase noise at 1 MHz, Leeson estimate (stretch) | -92 dBc/Hz | -94.7 to -93.3 dBc/Hz over the corners | extracted | stretch met |
| Device stress (the project's own rows), VTUNE 0.1 and 1.1 V | 1.65 V | 1.55 V at worst (VSS group, fine range, tt) | extracted | met |
| Model against transistors, VTUNE 0.2, 0.6 and 1.0 V, wide and fine at codes 0, 16 and 31 | 0.5% | 0.100% at tt, 0.122% at slow, 0.094% at fast | model and extracted | met |
| Band search on transistors, fine range at the code found | bottom 24.00 GHz at most, top 24.25 GHz at least | 23.978 to 23.987 GHz, 24.327 to 24.341 GHz | extracted | met |
| Band-calibration logic bench around the model's curves | 0 failures, 16 checks | 0 failures, 50 checks | RTL | met |
| Reset test in Icarus | no unknown output | 0 | RTL | met |
| Stock OpenROAD flow, slack at slow and fast with a 5% derate, violations | 0 ns, 0 | setup 0.440 and 1.583 ns, hold 0.368 and 0.096 ns at slow and fast, 0 violations | routed logic | met |

The phase-noise figure is an estimate, not a periodic noise analysis: the device noise factor comes from `.noise` at the operating point, the tank's Q and resistance from the passive tank's noise peak, and the bias-resistor, ladder-offset and coarse-bus terms from `.noise` at 1 MHz times the measured tuning gains. The pnoise bench prints each term; in runs/signoff-ba723ac.md they are at tt -111.3 (devices), -97.5 (bias resistors), -97.6 (ladder offsets) and -112.5 dBc/Hz (coarse bus), -94.4 dBc/Hz in all, against an aim of -100 dBc/Hz that is not reached; the coarse-bus term is -112.9 at slow and -110.9 at fast.

Records of the make targets, each on the extracted core: band step and reach over all 32 codes and the fine range at codes 0, 16 and 31 at the three corners (runs/bands.md), the benches at the crossings of supply, temperature and the passives (runs/crossings.md), settling of a point against a 20 ns run (runs/settling.md), and each varactor group's step centre at the three corners (runs/varactor.md). runs/bands.md and runs/crossings.md were made with the first fine group sizes (7 / 2 / 9 fingers) and have not been run again; the hand runs that chose the present sizes (7 / 1 / 12) are in runs/fine-groups.md.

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

`.ci/run` installs the Python packages and the tools' check, and runs `make tests`. In a fresh clone of commit ba723ac beside the shared lock, with an empty HOME, it took 2920 s (49 min) of wall time on this machine's 8 cores, ending in SIGNOFF PASS for signoff/sahwo.toml and SIGNOFF OPEN for signoff/sahwo_core.toml, whose one open row is on the pending list (runs/signoff-ba723ac.md). The spec check took 2247 s and the three faults 552 s, of which the model's fault reruns the model bench at every corner. CI aims at 30 minutes and is 19 minutes over it, an unmet aim on the pending list.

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
