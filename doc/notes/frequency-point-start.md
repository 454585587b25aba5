# Frequency points started from a held open end

## What happened
Every frequency point of the first circuit started from `.ic` on the open end without `uic`. The operating point then holds P0 and N0 0.5 V apart while the line's inductors are shorts, so the line starts with about 0.4 A per conductor and the couplers start charged to a state that no steady oscillation has. In a hand run of the first circuit turned round (tt, wide range, VTUNE 0.6 V) the frequency drifted from 24.055 GHz (0.5 to 1.5 ns) to 24.130 GHz (4 to 6 ns), 75 MHz in 5 ns, while the varactor gates relaxed through their 41 kohm resistors. The same circuit read 24.10 GHz in the steady bench and 24.23 GHz once started properly.

## Cause
The held node sets the coupler charge, and the gates then settle with the time constant of the bias resistor and the coupler, 10 to 40 ns, far longer than a 3 ns point.

## Fix
Points now start from the true operating point, where every gate sits on its bus and the line carries no current. A 24 GHz damped sine across the open end (8 mA peak, 50 ps decay, in bench/harness.sp) rings the fundamental up to about its working amplitude within the first few hundred picoseconds. The gates then only carry the small offset that their own nonlinear charge makes while the swing builds. In the same hand run the frequency moved by 1.1 MHz between the 0.5 to 1.5 ns and 1 to 3 ns windows and by 2.4 MHz from 1 to 3 ns to 4 to 6 ns. The mode bench starts the same way with a burst at the third mode.

The figures above come from hand runs of scratch decks made while the benches were reworked; those decks were not kept.

## Check against a longer run
`make settling` (runs/settling.md) runs the drawn circuit, extracted core, for 20 ns from the same start at VTUNE 0.2, 0.6 and 1.0 V in both ranges at tt, slow and fast, and compares the frequency over 1 to 3 ns, every tuning point's window, with 18 to 20 ns. The drift is -4.0 to +2.0 MHz in the wide range and -4.0 to -2.8 MHz in the fine range. Over a tuning curve the drift changes by at most 6.0 MHz in the wide range (0.26% of its 2.3 GHz span, at slow) and 1.2 MHz in the fine range (0.35% of 350 MHz, at slow), against the 3% linearity rows, and every frequency row keeps more than 4 MHz of margin to its limit. The 1 to 3 ns window therefore suffices: the figures it gives lie within 4.0 MHz of the settled frequency.
