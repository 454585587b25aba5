# Buffer output sits 0.4 V above ground, not at VDD less 0.55 V

## What happened
The LO load was first biased for a follower output near VDD less 0.55 V. The real follower, with its gate at VDD and 2.5 mA, has a VGS near 0.8 V at 24 GHz swing, so its output sits at 0.24 to 0.53 V over the corners and the mixer quad and its transconductor stopped conducting.

## Fix
The bench load takes the LO through cap_cmim couplers with its own gate bias, as the chip's mixer and divider would. At the time the buffer sinks ran at 1.6 to 2.5 mA instead of 2.5 mA, because their drains sat below saturation at the slow corner, and the swing into the load was about 1 Vpp. The sinks were later rebuilt for that (doc/notes/buffer-sink-saturation.md), and the load now sits behind an estimated route, so the present swing is the buffer bench's.

The figures in this note come from hand runs of scratch decks made while the blocks were sized; those decks were not kept.
