Input beyond the range
======================

The plan expected A or B to slip out of lock beyond about ±53 mV, so that a
conversion there ends with ``error`` set. One whole conversion at +60 mV at
the typical corner did not bear that out. A and B stayed locked through the
window, every REF period's phase share lay between 5,621 and 5,671 codes, and
the logic gave code 5644 with ``error`` low. The straight line through the
±40 mV codes gives 5,424 at +60 mV, so past full scale the code rises faster
than the input and must not be read as a measurement.

The run was ``signoff sim signoff/nyarc.toml convert --corner typ --at
vin=0.06`` on the netlists of commit 3abc0b6 with the simulator options of
signoff/nyarc.toml (chgtol=1e-15, xtrtol=7). It took 4,335 s of CPU for 47.8 us.
Its deck still had the comparison that ngspice reads as a redirection, so the
code was read from the printed bits. No run at -60 mV, at another corner or
with a large trim was made, so the input at which ``error`` first rises is
not known yet (signoff/pending, ``error_60mv``).
