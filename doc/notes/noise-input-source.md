# .noise aborted in the pnoise bench

## What happened
Every `.noise` in the first pnoise bench stopped with "ac input not found" or "Too many iterations without convergence".

## Fix
The VTUNE source, which serves as the noise input, now carries `ac 1`. It has no effect on the transients.
