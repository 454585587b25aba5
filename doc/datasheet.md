# Sahwo datasheet

Sahwo is a 24 GHz distributed standing-wave VCO hard macro on IHP SG13G2, made as the chirp LO of an FMCW radar chip. A quarter-wave differential slow-wave line is shorted to VDD at its far end and left open at the end that drives the buffer. Four cross-coupled nMOS pairs along the line cancel its loss. Inversion-mode varactor groups, coupled to the line through MIM capacitors and biased at staggered offsets from a resistor ladder, tune it so that their capacitance steps add up to a nearly straight frequency curve. Frequency falls as VTUNE rises.

The macro has two tuning ranges. In the wide range every group follows VTUNE. In the fine range the coarse groups are held at one of 32 band taps through an RC filter, and only the fine groups follow VTUNE. A separate synthesised block, `sahwo_bandcal`, counts the divided LO against the reference clock and picks the band code that places the fine range over 24.00 to 24.25 GHz.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | line short and every block |
| IREF | in | 100 uA sunk | bias mirror reference |
| VTUNE | in | 0.1 to 1.1 V | tuning voltage from the loop filter (2 kohm source), gates only |
| EN | in | CMOS | high: tails and buffer on; bias, reference and ladder stay on when low |
| RNG | in | CMOS | high: wide range, low: fine range |
| BAND[4:0] | in | CMOS | band tap in the fine range; a higher code lowers the frequency |
| LOP, LON | out | at least 400 mVpp differential | into the mixer LO port and the divide-by-2 input |

| `sahwo_bandcal` port | Direction | Function |
|---|---|---|
| CLK_REF | in | 40 MHz reference, 50 ppm |
| RST_N | in | asynchronous reset, active low |
| CAL_START | in | a rising edge starts a search |
| EN_IN, RNG_IN | in | EN and RNG outside a search |
| LO_DIV | in | LO divided by 64 in the chip's divider |
| BAND[4:0], EN, RNG | out | to the macro |
| CAL_DONE, CAL_ERROR | out | result of the last search |
| TUNE_HOLD | out | asks the loop filter to hold VTUNE at 1.1 V during a search |

## Operation

In normal operation the chirp is swept by VTUNE in the fine range, at the band code that the calibration found. A found code keeps the fine range over 24.00 to 24.25 GHz only near the temperature and supply of its search, so the search is run again after either changes. The wide range serves bring-up and wide chirps.

A search holds VTUNE at 1.1 V (the fine range's lowest frequency), forces the fine range and EN, and finds one bit at a time the smallest code whose frequency is at or below 23.994 GHz, which is 24.00 GHz less the count's worst error (one count of 4.706 MHz over the 13.6 us gate plus 50 ppm of the reference). After every BAND or RNG change it waits 450 us before it opens the gate. At the slow corner that is too short for the coarse bus, which carries the core's coarse groups as well as its 60 pF filter, to settle within 1 MHz after a step from 1.1 V to tap 0 or from 0.1 V to tap 31. It counts again at the final code before it reports done, and it reports CAL_ERROR when a count is below half the expected one, when no code above the threshold was seen, or when code 31 is still above it. A whole search takes about 2.8 ms. doc/sahwo_bandcal.md describes the logic.

## Results

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives), fast (ff, 1.32 V, 85 C, best-case passives), slow_high (ss, 1.32 V, -40 C, best-case passives) and fast_low (ff, 1.08 V, 85 C, worst-case passives). "Extracted" means the drawn core's capacitance-only extraction with the line, bias, reference, ladder, tune and buffer blocks as schematics, and LOP and LON reach the load through an estimated route (250 um to the mixer, 150 um to the divider). The model is the Verilog-A model fitted at the same corner (doc/model.md). Figures come from the sign-off run runs/signoff-9bafc34.md unless another run is named.

| Figure | Specification | Result | From |
|---|---|---|---|
| Frequency at VTUNE 0.6 V, wide range, tt | 23.75 to 24.35 GHz | 23.998 GHz | extracted |
| Wide range over 0.1 to 1.1 V | contains 23.75 to 24.35 GHz, span at least 1.6 GHz | span 2.25 GHz or more | extracted |
| Wide linearity, nine points 0.2 to 1.0 V | at most 3% of span | 2.54% at fast_low; 3.51% at slow_high, not met | extracted |
| Fine span at the searched code | at least 300 MHz | 319 to 354 MHz | extracted |
| Fine largest gain | below 450 MHz/V | 434 MHz/V at slow | extracted |
| Fine linearity | at most 3% of span | 2.69% at worst | extracted |
| Start-up, EN to 90%, 1.08 V, -40 and 85 C | within 20 ns on every edge | 8.32 ns at worst, 3 of 3 edges | extracted |
| Swing into the load | at least 400 mVpp | 562 mVpp at the mixer, 536 mVpp at the divider | extracted |
| Power, 1.2 V, 27 C, tt | at most 24 mW | 12.57 mW | extracted |
| Phase noise at 1 MHz (Leeson estimate, stretch) | at most -92 dBc/Hz | -96.7 to -94.0 dBc/Hz | extracted |
| Band search, fine range at the code found | bottom at most 24.00 GHz, top at least 24.25 GHz | codes 13, 14, 8, 18 and 6; 23.972 to 23.991 GHz and 24.306 to 24.328 GHz | extracted |
| Model against transistors, 12 points | within 0.5% | 0.162% at worst | model and extracted |
| Band-calibration logic bench | no failures, at least 16 checks | 0 failures, 108 checks | RTL around the model's curves |
| Logic after reset | no unknown output | 0 | RTL in Icarus |
| Stock OpenROAD flow, 5% derate | no negative slack, no violation | setup 0.440 ns and hold 0.371 ns at slow, setup 1.589 ns and hold 0.097 ns at fast, 0 violations | routed `sahwo_bandcal` |

Every row of the specification is met except the wide linearity at slow_high (ss, 1.32 V, -40 C), where the larger swing at 1.32 V pulls the coarse VOB group's flank into the range (doc/notes/core-groups-five-corners.md). It stands on signoff/pending with its three attempts.

The phase-noise figure is an estimate from `.noise` at the operating point and the line's Q, not a periodic noise analysis. From it we take the usual figure of merit, FoM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), with L(1 MHz) = -94.8 dBc/Hz, f0 = 24.00 GHz and P = 12.57 mW at tt. That gives -171.4 dBc/Hz, and with the wide range's 9.6% tuning range, FoM_T = FoM - 20 log10(9.6 / 10) = -171.1 dBc/Hz.

## Curves

The tuning, linearity and start-up plots are generated by doc/datasheet_plots.py from the folder of the sign-off run runs/signoff-9bafc34.md, and the chirp by `make chirps`.

![Tuning curves](tuning_curves.png)

The wide range at the five corners, and the fine range at the code that the search picks at each corner, on the extracted core.

![Linearity error](linearity_error.png)

Deviation from the least-squares line over 0.2 to 1.0 V, in % of span, for both ranges at the five corners.

![Start-up](startup.png)

The first EN edge at tt, 1.08 V and -40 C, from the noise floor.

![Model chirp](sahwo_chirp.png)

A slow chirp over each range on the model at the five corners (runs/chirps.md).

![Drawn core](sahwo_core_layout.png)

The drawn core at commit 9bafc34 (`make layout`, pictured by doc/sahwo_core_layout.py): four pairs and the varactor groups along a strip, each at its line node.
