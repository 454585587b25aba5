# Band taps as fractions of VDD could not reach every corner

## What happened
With the groups turned round, the coarse-bus voltage that puts the bottom of the fine range at 23.98 GHz was 0.555 V at tt, 0.705 V at slow and 0.383 V at fast in hand runs of the schematic. As fractions of VDD that is 0.46, 0.65 and 0.29, so the 32 taps must span 0.36 of VDD with two codes to spare at each end, 16 mV a code at 1.2 V, and with the coarse gain of about 2.6 GHz/V near those voltages one code is about 42 MHz, above the 40 MHz target.

## Cause
The search voltage rises at slow and falls at fast with the varactor threshold and the tank's other capacitance, while taps that are fractions of VDD fall at slow and rise at fast.

## Fix
The taps come from an rppd string fed by a copy of IREF through a wide, long pMOS mirror. Its voltage rises about 3% at slow and falls about 4% at fast, so the reach in typical volts shrinks to about 0.29 V and a code is about 14 mV (about 30 MHz). The string's dependence on the passive corner alone, against the transistor corner, is what the crossing runs of the passives check.

The figures in this note come from hand runs of scratch decks made while the taps were chosen; those decks were not kept. The band step and reach of the circuit as built are in runs/bands.md.
