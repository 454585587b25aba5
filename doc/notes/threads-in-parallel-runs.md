# Parallel hand runs six times slower than one

## What happened
Eleven frequency points run side by side took 190 CPU seconds each, against 35 s for the same point alone.

## Cause
The kit's `.spiceinit` leaves ngspice's device threads at their default, so each of the eleven processes started a thread per core.

## Fix
Every deck run outside signoff adds `set num_threads=1`, as signoff's own start-up file does.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
