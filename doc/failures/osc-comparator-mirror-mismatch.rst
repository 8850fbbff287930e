Larger mirrors do not bring the oscillator comparator to 2 mV
=============================================================

The first comparator fed its pair into lv NMOS diode loads (w 0.3 um, l 1 um),
mirrored both branches onto ``vdd`` with gain 2 and compared them there. Its
trip point had a sigma of 10.2 mV. With 2 fF of wire load on each internal node,
its delay at 4 mV/ns was 6.5 ns at typical and 8.3 ns at slow_cold for the
comparator alone.

Scaled up as a first repair (pair 10 um by 1 um, loads 1 um by 2 um, sinks and
PMOS mirror 2 um by 2 um), it gave a sigma of 5.9 mV over 10 seeds and a delay
of 12.6 ns at typical. Each mirror sits in the signal path, so its gate
capacitance and its mismatch trade against each other at a fixed branch current:
the product of the offset variance and the node's time constant is set by the
current, gm/ID and the kit's A_VT. Three such mirrors at 0.8 uA a branch cannot
reach 2 mV at a delay of a few ns.

The comparator now compares the pair's ``inp`` half against a static sink of
half the tail at a high-impedance node. A follower driven by a weak inverter
takes the excess current before the crossing. Only the pair, the tail and the
sink chain set the trip point, and they can be long and large because no signal
passes through their gates. The sigma is 1.62 mV over 30 samples at typical. The
weak inverter draws about 1.7 uA at typical, because its input rests near its
threshold.
