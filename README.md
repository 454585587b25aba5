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

Every figure below comes from the schematic (no block is drawn yet), with junction areas from the kit's device subcircuits and estimated wire loads. The run that made each figure is named beside it.

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem and the `signoff` command, the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, from the repository root:

```
make steady    # netlists, then the steady bench at typical: frequency, swing, power
make tests     # pytest, the pending list, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages and runs `make tests`. CI_TIME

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
