Wider reset switches do not speed up the conversion
===================================================

Each oscillator's reset switch (w 1 um, l 0.5 um) discharges C1 or C2 from
``vt`` with a time constant of about 2 ns. The tail of that discharge, and the
comparator tail node that follows it, cost about 25 time points after each
comparator trip. The switches were widened to 4 um and to 8 um so that the
discharge would end inside the trip event, and the 4 us conversion deck was
run again at typical.

With 4 um the deck took 3% fewer time points a microsecond, but REF's period
grew from 509.5 ns to 518.6 ns, so the points a REF period (1318 against 1323)
and the cost of a conversion stayed the same. With 8 um the period grew to
532.9 ns and the points a period rose to 1356. The wider switch loads ``hold``
and ``reset`` more and still conducts while they fall, so part of the charge
current goes to ground and each ramp starts later.

The switches stay at 1 um. Shortening one edge or tail does not save time
points here: a 5 fF load on the fastest nodes of each event (the logic input
buffers) changed the points by less than 1%, so only fewer transitions in
sequence help.
