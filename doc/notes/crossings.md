# Crossings of supply, temperature and the passives

The specification's box holds supply, temperature and passives in every combination. The five sign-off corners cover three of its process-and-passives pairings at both supply ends, and `make crossings` (runs/crossings.md) runs the two points they leave out on each block's shortest bench: steady (core and bias), startup, ref_startup and ref_loop (reference and ladder), bandcal (tune block and band taps through the search) and buffer.

| Crossing | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Earlier failures
The first ladder made its band taps from IREF through rppd and its offset VOB from a follower fed from VDD. At four crossings of an earlier record the search then found no code at ss with bcs and only code 0 at ff with wcs, and at ss, 1.32 V and -40 C the wide and fine linearity reached 3.31 and 3.35%. That last point is now the slow_high sign-off corner, and ff, 1.08 V and 85 C is fast_low, so both run in CI. The ladder's reference (doc/notes/ladder-reference.md) mended the band's reach. The fine range above VDD at ff, 1.08 V and 85 C, mended by the two-switch range select, now runs in CI as tune_fine at fast_low.

## Present record
Every row judged at a corner is met at both crossings on the design of commit 9bafc34 (runs/crossings.md). The steady bench's function_typical is a row of tt alone, so the record shows it and does not judge it (23.62 GHz at ff_wcs).

| Figure | ss_bcs | ff_wcs |
|---|---|---|
| Searched code, fine range | 16, 23.974 to 24.314 GHz | 6, 23.983 to 24.320 GHz |
| VOB, tap 0, tap step | 0.6815 V, 0.478 V, 12.17 mV | 0.6879 V, 0.277 V, 12.30 mV |
| Reference settling | 114 us | 221 us |
| Core and offset loop phase margin | 62.6 and 91.5 degrees | 70.1 and 91.4 degrees |
| Start-up at 1.08 V, -40 and 85 C | 4.33 and 8.32 ns, 3 of 3 edges | 3.14 and 4.43 ns, 3 of 3 edges |
| Sink margin at rest, -40 and 85 C | 56.6 and 60.6 mV | 326 and 323 mV |
| Swing at the divider end, worst | 526 mVpp (85 C) | 776 mVpp |
