Shunt copy mismatch
===================

The shunt current of each half reaches its output through a copy device, so
the copy's error is an error in G. With the shunt pair at w=8u l=4u (gm/ID 16)
a five-sample mismatch run of the gmdc bench gave a G mismatch between A and B
of 1.1% to 5.5% (sigma 1.6%). In weak inversion the error also follows
temperature, which the gain budget can't absorb.

The shunt device and its copy are now w=8u l=16u at gm/ID 10. The same run
gives a G mismatch sigma of 0.45% and a G sigma of 0.5%. The loop gain at
fast_hot falls to 57.7 dB, and the larger gates set the local crossover near
0.5 MHz, so the loop capacitors were removed.
