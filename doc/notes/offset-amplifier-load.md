# Offset amplifier load in triode at 85 C

## What happened
With a 2 um by 8 um nMOS mirror as the offset amplifier's load, VOB read 30 mV below the reference S at fast and 40 mV below it at fast_low, while it sat within 5 mV of S at tt, slow and slow_high.

## Cause
The amplifier runs at about 0.1 uA. At 85 C on ff transistors the wide load's diode sat at 46 mV of drain voltage, below the 0.12 V that weak inversion needs at that temperature, so the mirror lost its ratio and the amplifier had a 15 mV systematic offset at its input, twice that at VOB.

## Fix
The loads are 0.5 um by 20 um. Their higher current density keeps the diode node K1 at 0.22 V or more at every corner, and VOB now sits within 7 mV of S everywhere.

The figures in this note come from hand runs of scratch decks made while the block was sized; those decks were not kept.
