Window bounds too close to REF's slow period
============================================

The logic set ``error`` when a window's ``high + low`` lay outside 6,144 to
10,240 clocks. REF's period is 610.2 ns undithered at slow_cold (osc bench)
and 611.6 ns with the dither in the conversions, which is 156.6 clocks, so a
window of 64 periods counts about 10,020 clocks. That left 2.2% to the upper
bound, 2.7 times the 0.80% sigma of REF's period from mismatch at slow_cold,
so about one die in 300 would have flagged every conversion there.

The bounds are now 5,632 to 11,776 clocks. REF's window with the dither's
mean step spans 7,014 clocks at fast_hot and 10,023 at slow_cold (osc bench),
so the bounds stay 16% and 13% away with REF's period 4% off, five times the
sigma above. They still flag a REF period a third shorter or 41% longer than
at typical (8,353 clocks a window), and they fit the 14-bit counts with room
to spare.

The osc bench now prints ``window_margin_pct``, the distance to the nearer
bound over the window, with the bounds read from ``rtl/nyarc_ctrl.sv`` by
``benches/osc_window.py``, so the bench and the logic cannot drift apart.
Over 12 mismatch samples it lies between 16.3% and 19.1% at slow_cold and
between 18.9% and 20.3% at fast_hot (``signoff sim`` of the osc bench with
the row added, 12 samples at each corner). The logic's testbench runs a total
just inside and just outside each bound.
