# Band-calibration counter wrapped without notice

## What happened
The LO_DIV counter of sahwo_bandcal is 13 bits wide, so it holds 8191 counts (38.5 GHz of LO over the 13.6 us gate). A count beyond that wrapped to zero and went on counting, and the search read the remainder as a frequency. A LO exactly 8192 counts (38.55 GHz) above the curves as fitted then reads like the fitted curves, and the search would end in CAL_DONE on a code that was never measured. Other high frequencies land on any count, and most end in CAL_ERROR only by chance (below COUNT_LOW, or a final code of 0).

## Cause
The first cut checked the count only against COUNT_LOW and the threshold. Nothing in the LO_DIV domain remembered a carry out of the counter.

## Fix
The LO_DIV domain keeps a flag, `count_over`, that is cleared on the first LO_DIV cycle of a gate and set by the counter's carry. It stops with the counter, so CLK_REF takes it together with the count once the acknowledge has fallen, and the same crossing rule covers it. A count that overflowed ends the search in CAL_ERROR at that gate, and BAND keeps its previous result.

The logic testbench adds two cases at every corner. The curves raised by exactly 8192 counts must end in CAL_ERROR after one gate with the flag seen, and BAND must keep its result. The curves raised so that the first probe reads 8190 counts must run all six gates with no overflow, which keeps the flag from firing one count early.

## Runs
`python3 bench/logic.py logic --curves model/curves --work build/logic/logic` on commit 7b2bbd9 passed both cases at every corner, slow_high and fast_low included. The stock flow (`NUM_CORES=1 flow/sahwo_bandcal.sh build/flow` on commit c7c1c6b, the present RTL) met timing with the flag, with setup slack 0.440 ns at slow and 1.589 ns at fast, hold slack 0.371 ns and 0.097 ns, and no violations. Synthesis gave 7640 um2.
