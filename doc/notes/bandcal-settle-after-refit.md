# Settle wait outgrown by a new fit of the model

## What happened
After the fine groups were resized, `make model-curves` fitted the model again, and the slow corner's bus_settle_s grew from 428.064 us to 428.122 us (model/curves/slow.json, fitted on the working tree on top of commit f0a246d). In whole CLK_REF cycles that is 17125, and sahwo_bandcal's SETTLE_CYCLES was 17123, so the logic bench's check that the wait covers the model's bus at slow would have failed.

## Cause
SETTLE_CYCLES had been set to exactly the slow settling of the first fit, rounded up. Any change to the core moves the fit by a few cycles, in either direction.

## Fix
SETTLE_CYCLES is 18000 (450 us), about 5% over the model's slow settling, which leaves out the core's coarse groups (doc/notes/bandcal-settle-macro-bus.md). `make logic` with the new curves then passed all 50 checks, and so did the logic bench in the sign-off run runs/signoff-ba723ac.md. The parameter is still set by hand, and the bench still fails if the curves ask for more.
