vdd-good stuck low after adding the vdda sense
==============================================

The first vdda sense put two PMOS diodes (w=0.5u l=8u) from ``vdda`` onto an
NMOS sink (w=0.5u l=8u) gated by ``vdd``. The sink drew more than the diodes
could pass, so the sense node sat at 0.11 V with ``vdda`` at 3.3 V, and
``vddok`` never rose. In the whole-circuit run at typical, the transconductor
kept the charge currents diverted and no oscillator started in 5 us.

The diodes are now w=1u l=2u on a sink of w=0.5u l=50u (about 0.1 uA).
``vddok`` rises at ``vdda`` = 2.52 V at typical, 2.76 V at slow_cold and 2.14 V
at fast_hot, with ``vdd`` up.
