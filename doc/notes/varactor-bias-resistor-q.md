# Varactor group Q of 9

## What happened
A first lv group with 5 kohm rppd bias resistors (w 0.5 um, l 10 um) measured a Q of 6 to 9 at 24 GHz, far below the 30 that the line budget assumes.

## Cause
The gate node of a group is about 440 ohm of reactance at 24 GHz, so a 5 kohm resistor to AC ground loads it to a Q near 12, and the resistor's own capacitance to the substrate adds loss.

## Fix
The bias resistors are 80 um long (about 41 kohm), which gives a group Q of 25 to 31. Their line loading stays inside the 0.8 mS budget.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
