vdd-good threshold too low
==========================

The first detector (NMOS w=1u l=4u against a PMOS w=1u l=8u on ``vbp``)
asserted ``vddok`` at ``vdd`` = 0.62 V at typ, which is far below the 0.9 V
that the transconductor's diversion needs.

A longer NMOS (w=0.5u l=8u) against a quarter-unit load (w=1u l=4u) trips at
0.87 V at typ and 0.93 V at slow_cold.
