# Band search ended in an error next to the threshold

## What happened
In the logic testbench at the fast corner, with CLK_REF 50 ppm fast, the search ended with CAL_ERROR on a VCO that works. Its probes read 5055, 5104, 5080, 5092 and 5098 counts at codes 15, 7, 11, 9 and 8, so it settled on code 8, and the recount at code 8 read 5099, one count above the threshold of 5098. Code 8 sits at 23.993 GHz at VTUNE 1.1 V on those curves, 1 MHz below f_threshold (23.994 GHz).

The curves were a provisional set, made from the band table of runs/bands.md (code frequencies and taps at VTUNE 1.1 V, fine range, three corners) with an inductance of 266 pH, because the model's own curves did not exist yet. The run was `python3 bench/logic.py logic --curves build/logic/provisional-curves` on the working tree on top of commit 6185327. The model's curves that `make model-curves` wrote later put tt code 17 at 3.5 MHz below f_threshold, and the transistor search of runs/bandcal.md puts it 0.2 MHz below, so the same could happen in the product and in the transistor bench.

## Cause
A count is exact only to one count (4.7 MHz), and the phase of LO_DIV against the gate differs between two counts. A code whose frequency lies within one count of the threshold can therefore read at or below it in its probe and one count above it in the recount. The first cut ended the search in an error whenever the recount was above the threshold.

## Fix
The recount may now read up to one count (RECOUNT_MARGIN) above the threshold when the final code's own probe read at or below it, which is every search that does not run up to code 31. A moved bus or band string still ends in CAL_ERROR, because it shifts the recount by more than the count's quantisation. Code 31 reached without any probe at or below the threshold is held to the threshold itself. The transistor search in sahwo/bandsearch.py applies the same margin of 4.706 MHz.

The testbench checks both sides at every corner. The curves are shifted so that the searched code probes 0.1 count under the threshold, and the bench then raises the frequency before the recount. One count more must end in CAL_DONE on that code, and three counts more must end in CAL_ERROR. With `make logic` on the working tree on top of commit 6185327 the recounts read 5099 at tt and fast and 5098 at slow for the first case, and 5101 at every corner for the second, and all 50 checks passed.
