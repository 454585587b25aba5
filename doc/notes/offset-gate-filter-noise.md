# Offset follower driven through a gate filter was too noisy

## What happened
The first circuit for the new VOB kept a large pMOS follower and drove its gate from a diode-connected replica of it, whose source sat at the bandgap level S (S = RS times a branch current). The replica's gate reached the follower through an RC filter (rhigh and cap_cmim), and the follower was fed by a pMOS copy of the branch current. The levels held within 8 mV over the five corners, but VOB read 8.1 nV/rtHz at 1 MHz at tt and 13.2 nV/rtHz at fast, against 5.2 nV/rtHz for the first ladder.

## Cause
The bandgap's own noise reaches S at about 280 nV/rtHz at 1 MHz, because a few microamps flow through tens of kilohms. A single RC of about 1 Mohm and 5 pF removed too little of it, and its resistor added 3 nV/rtHz of its own. The follower's current source added 2 nV/rtHz through its filtered gate line. A larger filter would have needed 20 to 30 pF, because lv gate leakage (up to 1.6 nA for the follower at 85 C) limits the resistor to a few megohms.

## Fix
The follower's gate is now the output node of a slow transconductance amplifier that compares VOM with half of S and charges a 15 pF cap_cmim (sahwo_ref, OFFSET AMPLIFIER). The loop crosses over at 3 to 6 kHz, so S and the amplifier are attenuated about 200 times at 1 MHz, and the follower is fed by an rppd from VDD, which is quiet. VOB then reads 3.4 nV/rtHz and VOM 4.5 nV/rtHz at tt.

The figures in this note come from hand runs of scratch decks made while the block was sized; those decks were not kept.
