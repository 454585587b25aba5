# sahwo_bandcal

`sahwo_bandcal` places the fine range of the Sahwo VCO over 24.00 to 24.25 GHz. It counts LO_DIV (the LO divided by 64 in the chip's divider) over a gate timed by CLK_REF and searches the 5-bit band code one bit at a time, while it holds the macro in the fine range with EN high and asks the loop filter to hold VTUNE at 1.1 V. It is synthesised RTL (rtl/sahwo_bandcal.sv) and goes through the kit's stock OpenROAD flow.

## Ports

| Port | Direction | Clock | Function |
|---|---|---|---|
| CLK_REF | in | | 40 MHz reference, 50 ppm |
| RST_N | in | async | reset, active low |
| CAL_START | in | CLK_REF, synchronised | a rising edge starts a search while none runs |
| EN_IN, RNG_IN | in | | EN and RNG outside a search |
| LO_DIV | in | own | LO over 64, up to about 400 MHz |
| BAND[4:0] | out | CLK_REF | probe code during a search, otherwise the last result (16 after reset) |
| EN | out | | high during a search, otherwise EN_IN |
| RNG | out | | low (fine range) during a search, otherwise RNG_IN |
| CAL_DONE | out | CLK_REF | search ended on a good code, held until the next start |
| CAL_ERROR | out | CLK_REF | search ended in an error, held until the next start |
| TUNE_HOLD | out | CLK_REF | high while the search runs |

## Parameters

| Parameter | Value | Meaning |
|---|---|---|
| GATE_CYCLES | 544 | gate of 13.6 us, 4.706 MHz of LO a count |
| COUNT_THRESHOLD | 5098 | count of f_threshold 23.994 GHz over the gate |
| COUNT_LOW | 2550 | half the expected count |
| SETTLE_CYCLES | 18000 | wait after a BAND or RNG change (450 us) |
| DRAIN_CYCLES | 16 | longest wait for the count to come back after the gate |
| BAND_RESET | 16 | BAND after reset |

f_threshold is 24.00 GHz less one count and 50 ppm of 24 GHz, rounded down to 23.994 GHz. It is set once, as THRESHOLD_HZ in sahwo/bandsearch.py, which derives the count from it. The RTL parameter, the logic testbench's constants and the threshold quoted in the documents are copies, and tests/test_bandsearch.py fails when any of them disagrees or when a bench or the RTL types the value anywhere else.

SETTLE_CYCLES must cover the model's bus_settle_s at every corner, which is the time for the frequency to settle within 1 MHz after a step of the coarse bus from 1.1 V to the farthest tap. The slowest corner is slow. The model bench fits bus_settle_s on the ladder and tune blocks without the core, so it is shorter than the macro's, whose coarse bus also carries the core's coarse varactor groups and their couplers. At the slow corner SETTLE_CYCLES does not cover the macro's bus after a step from 1.1 V to tap 0 or from 0.1 V to tap 31 (doc/notes/bandcal-settle-macro-bus.md). The model bench reads SETTLE_CYCLES from this file and prints its margin over its own fit at its corner (row bandcal_settle_margin), with CLK_REF 50 ppm fast. The logic testbench also fails if the committed curves of any corner ask for more.

## Search

A search starts on a rising edge of CAL_START. The code starts at 0, and for each bit from 16 down to 1 the macro is set to the code plus the bit less one. After the settle wait the gate is opened for 544 cycles, and when the count is above the threshold the bit is added to the code. A sixth count at the final code follows. The search ends in CAL_DONE, and BAND takes the new code, unless one of these ends it in CAL_ERROR:

- any count below COUNT_LOW, or a gate that never reached the LO_DIV domain;
- any count that overflowed the 13-bit counter (8192 counts or more, above 38.5 GHz);
- a final code of 0;
- a recount more than one count above the threshold, or above it at code 31 with no probe below it.

On an error BAND keeps its previous result. A search takes six settle waits and six gates, about 2.8 ms.

## Clock crossing

The counter and the gate's two-stage synchroniser run on LO_DIV, with their own reset synchroniser. The counter restarts at the first LO_DIV cycle of the gate and stops when the synchronised gate falls. A copy of the synchronised gate goes back to CLK_REF through two more stages as the acknowledge. Once the gate has closed, CLK_REF waits for the acknowledge to fall and only then takes the count, which has stopped by then, so no changing bus is sampled. An acknowledge that never rose during the gate, or never falls within DRAIN_CYCLES, reads as no count. The counter's carry sets a flag (`count_over`) that is cleared at the start of each gate and stops with the counter, so it is taken with the count under the same rule. The SDC declares the two clocks asynchronous, so the wires of the count and the flag are not timed and rely on this rule.

LO_DIV drives only the three gate stages, two reset stages, the 13-bit counter and its overflow flag. Its reset is released by LO_DIV itself, which runs once the search raises EN.

## Verification

| Bench | Command | Checks |
|---|---|---|
| logic | `make logic` (bench/logic_tb.sv) | the search at every corner on the model's committed curves |
| reset | `make logic-reset` (bench/reset_tb.sv) | every output bit known during and after reset |
| flow | `make flow` (flow/sahwo_bandcal.sh) | stock flow, per-corner slack, routing DRC and antennas |

The testbench holds a behavioural VCO that follows the model's equations, f = 1 / (2 pi sqrt(L (C_0 + C_fine(VTUNE) + C_coarse(V_coarse)))), with the tables of model/curves interpolated linearly and clamped. In the fine range V_coarse relaxes to the selected tap with bus_tau_s, in the wide range it follows VTUNE, and VTUNE moves to 1.1 V with 1 us under TUNE_HOLD. LO_DIV toggles at f/64 and stops while EN is low. bench/logic_curves.py writes the curves of the five corners as an include in the build folder, with f_threshold, its count and the count's width from sahwo/bandsearch.py. At each corner the bench runs:

- the curves as fitted, with CLK_REF 50 ppm fast;
- the curves shifted by half a band step, where the search must end on the reference code, with five probes and a recount;
- the curves as fitted from the other legal starts, each of which must end in CAL_DONE on an accepted code: the wide range at VTUNE 0.1 V (CLK_REF 50 ppm slow) and 1.1 V (50 ppm fast), EN_IN low in the fine range, and EN_IN low in the wide range at VTUNE 1.1 V (50 ppm slow);
- a recount one count and three counts above the threshold after a drift, which must end in CAL_DONE and CAL_ERROR;
- a VCO at 0.45 of its frequency, and curves shifted by -1.2 and +1.2 GHz, each of which must end in CAL_ERROR;
- curves raised by exactly 8192 counts, which must end in CAL_ERROR at the first gate with the overflow flag seen, and curves raised until the first probe reads 8190 counts, which must run all six gates without it (doc/notes/bandcal-counter-overflow.md).

Every CAL_DONE is checked against the model at the final code: f at VTUNE 1.1 V at most 24.00 GHz and f at 0.1 V at least 24.25 GHz. Every gate opening is checked against the bench's own coarse bus: the frequency must be within 1 MHz of its settled value. An accepted code lies between the reference searches with thresholds 6 MHz either side of f_threshold. Before the corners the bench checks that SETTLE_CYCLES covers the slowest corner's bus_settle_s and that COUNT_THRESHOLD is the count of f_threshold. A recount may read one count above the threshold when the final code's probe read at or below it (doc/notes/bandcal-recount-borderline.md).

The flow uses CLK_REF at 25 ns and LO_DIV at 2.5 ns as asynchronous clock groups, a 5% derate (early 0.95, late 1.05) and the slow and fast Liberty corners, with inputs and outputs given 5 ns of the CLK_REF period. The figures script reads the final database, runs the router's DRC and the antenna check, then extracts and times each corner on its own.

## Results

| Figure | Limit | Result |
|---|---|---|
| logic failures | 0 | 14, every one at slow_high or fast_low (0 at tt, slow and fast) |
| logic checks | at least 16 | 106 |
| reset unknown_outputs | 0 | 0 |
| setup slack, slow | at least 0 | 0.440 ns |
| hold slack, slow | at least 0 | 0.371 ns |
| setup slack, fast | at least 0 | 1.589 ns |
| hold slack, fast | at least 0 | 0.097 ns |
| routing DRC and antenna violations | 0 | 0 |

The logic and reset figures come from `python3 bench/logic.py logic --curves model/curves --work build/logic/logic` and `python3 bench/logic.py reset --work build/logic/reset` on commit 7b2bbd9. The flow figures come from `NUM_CORES=1 flow/sahwo_bandcal.sh build/flow` on commit c7c1c6b, whose RTL is the present one. Synthesis gave 7640 um2, and the flow took 5 min 10 s of wall time.

On the curves as fitted the search ends on code 17 at tt, 24 at slow and 8 at fast, 20.4, 10.8 and 15.9 MHz below f_threshold, with counts of 5094 to 5096.

The search fails at the two corners added last, as the circuit does. At slow_high code 31 reads 24.140 GHz (5130 counts) on the model, so no code reaches the threshold and every search on the curves as fitted ends in CAL_ERROR. At fast_low code 0 already reads 23.954 GHz, below the threshold, so every such search ends on code 0 in CAL_ERROR. The band taps are being redesigned for these corners (doc/notes/bandcal-at-slow-high-and-fast-low.md).

With the planted fault (tests/faults/bandcal_settle_dropped.patch) applied to a copy of commit 7b2bbd9, the same logic command printed failures = 47, of which 30 are at tt, slow and fast.
