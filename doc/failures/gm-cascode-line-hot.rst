Sink cascode in triode at fast_hot
==================================

Raising the NMOS cascode line ``vbnc`` to 1.18 V (diode w=0.5u l=32u) gave the
shunt devices more drain voltage but left the follower-drain sinks with 50 mV
across them at fast_hot, where the follower drain falls to 0.48 V. The A and B
loop gain fell to 50.4 dB there.

A 1/32 diode (w=0.5u l=16u) puts ``vbnc`` near 1.0 V, which holds both the
sinks and the shunt devices in saturation at every corner. The least loop gain
is then 60.4 dB at fast_hot, and 57.7 dB after the change in the copy mismatch note.
