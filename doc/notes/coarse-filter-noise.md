# Coarse-bus filter: its term at 1 MHz

**Seen.** With the band tap reaching VC through 200 k and 4 x 7.35 pF, the pnoise bench's coarse-bus term was above the -110 dBc/Hz that the plan sets for it. With 500 k (rhigh 0.5 um by 180 um) and 4 x 9.6 pF it was -109.3 dBc/Hz at tt (`signoff sim signoff/sahwo.toml pnoise --corner tt`, extracted core, coarse gain 2.30 GHz/V). With 4 x 12.2 pF it was -110.98 dBc/Hz at tt and -111.48 at slow, but -109.48 at fast (the whole sign-off run on a working tree whose sources landed in commit 6185327, runs/cpu.md), where the coarse gain is 2.39 GHz/V.

**Cause.** Above its corner the filter passes the band string's and tree's noise as 1/(2 pi f R C), and adds its own resistor's sqrt(4kT/R)/(2 pi f C). Both fall only with C once R is fixed by the time constant the band search can wait for, and the filter had been sized at tt.

**Fix.** CF is 4 x 15 pF (cap_cmim 100 um by 100 um each), 60 pF with the 500 k. `signoff sim signoff/sahwo.toml pnoise --corner tt,fast` then gives a coarse-bus term of -112.45 dBc/Hz at tt and -110.95 at fast, beside -111.3 and -110.6 (devices), -97.4 and -96.5 (bias resistors) and -97.4 and -96.2 (ladder offsets), and -94.3 and -93.2 dBc/Hz in all. From R times C we expected a time constant of about 30 us at tt and 45 us at slow. The model's fit measures 35.9 us at tt, 57.4 us at slow and 21.3 us at fast on a step of BAND (doc/model.md), and 428 us at slow for the frequency to settle within 1 MHz after a step from 1.1 V to the farthest tap. The band-calibration logic waits 450 us after every BAND or RNG change, which covers the model's figures but not the macro's own bus at slow (doc/notes/bandcal-settle-macro-bus.md).
