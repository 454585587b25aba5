# Bandgap amplifier tail on VBN

## What happened
The first bandgap amplifier took its tail from VBN, the bias mirror's gate. Its tail device sat at 0.32 to 0.36 V of drain voltage against a saturation voltage of 0.34 to 0.45 V, so it was in triode at tt, fast and fast_low.

## Cause
Any device whose gate is on VBN runs at the tail unit's current density, whose saturation voltage is set by VBN itself. The tail node of an amplifier with inputs at VEB cannot be raised to meet it at -40 C and 1.08 V.

## Fix
The tail is now a mirror of the bandgap's own current (MNN and MT in sahwo_ref) at low density, with 0.18 V or more of margin above its saturation voltage. The start-up circuit then carries the whole block from zero, which the ref_startup bench checks at every corner. The ladder no longer uses VBN.

A larger input pair (16 um by 4 um) was tried on the way to lower the amplifier's offset. It cut the bandgap loop's phase margin to 39 to 52 degrees and left the input devices 20 mV from triode at slow, so the pair is 8 um by 2 um. It was later widened to 32 um at the same length, with the emitter ratio raised to 24, to bring the offsets' mismatch down (Reference offsets under mismatch, and a start-up that waits for the pnps).

The figures in this note come from hand runs of scratch decks made while the block was sized; those decks were not kept.
