# .noise aborted in the pnoise bench

## What happened
Every `.noise` in the first pnoise bench stopped with "ac input not found" or "Too many iterations without convergence".

## Fix
The VTUNE source, which serves as the noise input, now carries `ac 1`. It has no effect on the transients.

Two more faults of the same bench were met on the way. A `.noise` sweep leaves its totals as the current plot, and after the transients and resets the spectrum plot was not named noise1, so the bench now steps back with `setplot previous`. The per-device noise vectors have names with spaces, which made `wrdata` headers unreadable, so the bench prints them as `name = value` lines (`print all > devices`) and the post script reads only device totals.
