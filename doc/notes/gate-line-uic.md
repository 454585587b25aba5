# No oscillation in a 3 ns point started with uic

## What happened
The first frequency point was started with `uic` and an initial condition on the open end. The line rang down and the supply current stayed near 0.1 mA.

## Cause
With `uic` every node without an initial condition starts at 0 V, the tail gate line among them. The 100 uA reference charges its 2 pF decoupling in about 9 ns, so the tails were off for the whole point. This is the same charging delay as review finding 7, seen from the bench side.

## Fix
Benches start from the operating point, with the gate line already biased. The first fix held the open end with `.ic` through the operating point, which started the line with large currents and mis-charged the couplers; benches now start from the operating point with a stated current kick instead (doc/notes/frequency-point-start.md). Only the start-up bench starts from the operating point with EN low and no kick.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
