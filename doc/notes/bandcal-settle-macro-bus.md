# Settle wait shorter than the macro's coarse bus at slow

## What happened
The band search waits 18000 CLK_REF cycles after every BAND or RNG change, 449.98 us with CLK_REF 50 ppm fast. The model's bus_settle_s at slow is 430 us (model/curves/slow.json, fitted by `make model-curves` on commit 8052741), so the bandcal_settle_margin row and the logic testbench's settle check pass.

Whole-macro transients at slow (ss, 1.08 V, -40 C, worst-case passives) on the extracted core then followed VC for 2 ms with EN low, VTUNE held through its 2 kohm source, BAND held and RNG falling from the wide to the fine range. The VC error was turned into frequency with the coarse gain at that end of the codes, about 2.3 GHz/V, so 1 MHz is about 0.44 mV. After a step from VTUNE 1.1 V to code 0, the frequency stayed within 1 MHz of its settled value only from 486 us on, and after a step from 0.1 V to code 31 only from 493 us on. At tt and fast_low the same steps took 293 to 363 us. These were scratch runs on the design of commit 9bafc34. Their decks and output are not kept in runs/, and they were not repeated for this note.

## Cause
The model bench fits the bus time constant on the ladder and tune blocks alone, where VC carries only the 60 pF filter. In the macro VC also feeds the core's two coarse varactor groups. On each side that is a MIM coupler (CA1, 37 um square, and CA2, 30.1 um square, in xschem/sahwo_core.sch) and its varactor gate behind 41 kohm, about 8 pF in all. At slow this lengthens the time constant from about 60 us to about 67 us. With the core's VC pin held on tap 0, so that VC carries only the tune block, the same whole-macro run settled within 1 MHz in 432 us, close to the model's 430 us.

Both checks of the wait read the model's figure, so they report a margin at slow that the macro does not have.

## Fix
The circuit and the logic stay as they are. The shipped RTL was run in Icarus around the macro's band curve and bus settling, both fitted to transistor runs, at tt, slow and fast_low, from VC at 1.1 V and at 0.1 V, with CLK_REF 50 ppm fast and slow. Every search ended in CAL_DONE on a code whose fine range reached 24.00 GHz at VTUNE 1.1 V and 24.25 GHz at 0.1 V. At slow the first probe read about 1 MHz high, and the search ended one code above the code of the settled curve, which still met the aim. These Icarus runs are not kept either.

The datasheet (Operation), doc/sahwo_bandcal.md (Parameters) and the SETTLE_CYCLES comment no longer say that the wait covers the bus at slow. The model bench still fits the bus without the core, so bandcal_settle_margin and the logic testbench's settle check still measure the model's bus only.

## A found code over temperature and supply
The datasheet did not say when to search again. With the code found at tt (27 C, 1.2 V) held at -40 C and 1.08 V, the fine range moved down by about 70 MHz and its top stayed below 24.25 GHz. Held at 85 C and 1.32 V, it moved up by about 35 to 55 MHz and its bottom stayed above 24.00 GHz. Its span stayed above 300 MHz in both. These were scratch runs as well, not kept in runs/. The datasheet now says that the search is run again after the temperature or the supply changes.
