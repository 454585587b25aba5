# Band search on transistors

## Design
The bandcal and tune_fine benches run the band calibration's search as a trim search on simulated frequency, at VTUNE 1.1 V in the fine range with EN on. Both are command benches. Each writes one deck of the harness with the corner's header and cells from signoff, and drives one ngspice process in pipe mode (`sahwo.ngspice.Session`), which picks every next code from the frequency that the sahwo package measures on the waveform just written. The search itself, its threshold of 23.994 GHz and its error cases live once in `sahwo.bandsearch`, with its tests in tests/test_bandsearch.py.

- A probe is a 2 ns point from the operating point with the usual kick, measured over 1 to 2 ns, with only v(lop) and v(lon) saved.
- bandcal recounts at the searched code with a 3 ns point at VTUNE 1.1 V (fine_low_ghz) and then runs a 3 ns point at 0.1 V (fine_high_ghz).
- tune_fine uses its own 1.1 V point as the recount, then runs the other ten points at the same code. It prints band_code and the probes beside the figures of the tuning curve.
- When the search ends in an error, the bench prints the probes and exits 1.

A run is one corner or one mismatch sample. Because every probe and point of a run is in the same ngspice process, the sample's draw holds across alterparam and reset. tests/test_ngspice.py checks this on kit devices, and checks that another seed draws anew.

A 2 ns probe agrees with a 3 ns point at the same code to within 0.051 MHz at tt over codes 0 to 31 (runs/bandcal.md), against band steps of about 35 MHz. The benches print probe_offset_mhz, the probe less the recount, wherever the search probed its final code.

## Hazard next to the threshold
The codes that the search picks lie very close to the threshold: 23.9938 GHz at tt (code 17), 23.9841 GHz at slow (code 24) and 23.9929 GHz at fast (code 8), all against 23.994 GHz. On transistors the search is not quantised by the counter, so only the difference between the 2 ns probe and the 3 ns recount can flip a decision, and it was 0.028, -0.186 and 0.034 MHz at the three corners. In the six mismatch samples at tt the searched code moved between 16 and 18, and the probe nearest the threshold was 1.2 MHz from it (code 17 of sample 2). Should a mismatch sample land within that much of the threshold, the recount will read above it and the bench will fail with the search's error, as the chip ends in CAL_ERROR on a code within one count of the threshold (see the note "Band search ends in an error next to the threshold"). We leave the rule strict, because a recount that disagrees with its probe is also how a bench that changed the circuit between two points would show.

## Running by hand
The scripts import `sahwo` from the working tree only if it is the installed package or on PYTHONPATH. Another clone's `make install` takes the editable install with it, so give `PYTHONPATH=$PWD` to `signoff sim` when in doubt.
