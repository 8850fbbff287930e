Slow slip past full scale
=========================

The plan expected A or B to slip beyond about ±53 mV often enough that every
conversion there ends with ``error`` set. On the present netlists the first
slip comes between 57.5 and 60 mV at typical, and close to that input it is
too slow for the window to see.

The cause is in the transconductor, not in the lock window. The half that
speeds up runs out of shunt current, and its output stops at 1.0039 times
REF's charge current from about 62 mV (a DC sweep of nyarc_gm on the real
bias). An oscillator whose own current exceeds REF's runs ahead of REF with no
pulse, so it cannot lock at any lag. Its clipped current is only 0.4% above
REF's, so it moves ahead by about 2 ns a period with dither off and 3.6 ns
with dither on. A whole slip then takes about 46 periods at +62 mV, and more
nearer the edge. A conversion at +62 mV set ``error`` (code 8191), but between
the edge and about +60 mV a 64-period window can pass without a slip and end
with ``error`` low and a code above about 5400.

The logic's count check was kept as it is. Codes beyond the ±40 mV codes are
declared out of range in doc/overrange.rst, whatever ``error`` says. Not tried
yet: a clip level below REF's current (for example by the ratio of the output
fingers to the replica's), which would hold the fast oscillator locked at its
early edge and turn the slip into a code that stops near 5400 until the slow
oscillator slips between 71 and 83 mV.
