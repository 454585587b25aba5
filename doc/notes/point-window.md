# Frequency points cut from 3 ns to 2 ns

## What happened
With five corners the sign-off run grows by about two thirds, and about 320 of its transistor runs are 3 ns frequency points (every tuning curve, steady, pnoise and bandcal point), at 35 to 40 CPU-s each. The band search's probes were already 2 ns long (1 ns of settling, 1 ns of window), and so were the model bench's points.

## Check against a longer run
The settling bench runs 20 ns from the same start and now prints the drift from both the 1 to 2 ns and the former 1 to 3 ns window to 18 to 20 ns. At tt, extracted core, VTUNE 0.2, 0.6 and 1.0 V in both ranges (`signoff sim build/records.toml settling --corner tt --at vt=0.2,0.6,1.0 --samples 0`, on the working tree on top of commit 5ada5c1), the drift was -3.27 to -0.14 MHz (wide) and -3.83 to -2.91 MHz (fine) from the 1 to 2 ns window, against -3.22 to -0.19 and -3.73 to -2.89 MHz from the 1 to 3 ns window. The two windows differ by at most 0.16 MHz, far below the 10 MHz that 3% of the fine span allows. `make settling` repeats this at the five corners (runs/settling.md).

## Fix
Every frequency point is 2 ns long (1 ns of settling, 1 ns of window), like the probes, which cuts each point by a third. With probes and points of one length, the record bench that compared them (probe_length, runs/bandcal.md) has no more to show and was removed.
