# Metal3 spacing left by the router on sahwo_bandcal

## What happened
With the platform's own routing tracks, one run of `make flow` on sahwo_bandcal routed clean, and the next, after a one-line change of the search's error condition, kept two Metal3 spacing violations through eleven stubborn-tile iterations of the detailed router. We stopped that run there. Both runs were on the working tree on top of commit 6185327.

## Cause
The platform's tracks do not follow the cells' grid (0.48 um across, 0.42 um between rows). Metal3 tracks on a 0.48 um pitch in both directions leave pins and tracks offset, so whether the router ends clean depends on where the placer happens to put the cells.

## Fix
flow/make_tracks.tcl puts Metal1 to Metal5 on a pitch of 0.48 um across and 0.42 um upright, and flow/fastroute.tcl takes 30% of every routing layer's capacity away from the global router, against 5% in the platform's script. The same design then routed with no violation, and the figures script found no routing DRC or antenna violation (`make flow`).
