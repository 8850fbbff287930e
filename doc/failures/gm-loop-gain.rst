Local loop gain short of 55 dB
==============================

With a plain quarter-unit NMOS sink on the follower drain and a w=2u l=4u
shunt device, the local loops of A and B had 48.8 dB of gain at typ. The
sink's output resistance set the gain at the follower drain, and R_G takes
about 70% of the shunt current before it reaches the follower.

The sinks are now cascoded from ``vbnc``. A wider shunt device (w=8u l=4u,
gm/ID 16) then gave 60 dB at fast_hot, but see the copy mismatch note for why
it was made longer again.
