# Bias cascode against the IREF pin compliance

## What happened
A cascode in the reference branch either raised the IREF pin to about 0.93 V at the slow corner (above VDD less 0.3 V, where the chip's reference source stops working) or left the reference device at 0.2 V of drain voltage, which made the 1.7 mA tails 12 to 16% high.

## Cause
With one input current, every gate in the reference sits at or below the pin, and a cascode needs its gate a VGS above the device it protects.

## Fix
A 3.6 kohm rppd between the pin and the reference drain drops 0.36 V, so the reference device sits at 0.35 V of drain voltage like the tails. The tail current then spreads by 0.2% over the three corners. The block is still a mirror fed from outside, so it needs no start-up circuit.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
