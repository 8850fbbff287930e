Supply current over its limit with the wire-load estimate
=========================================================

The row supply_current read 123.6 uA against 125 (transistors 70.1 uA, logic
53.5 uA). The logic's figure came from the synthesised netlist with no wire
load and with REF at 128.4 clocks a period against the 130.45 measured.

What was seen
-------------

With the kit's Liberty wire-load table for the block's area ("5k"), the clk
net's own C V^2 f (31.4 fF on three clock-gate pins) and REF at 130.45 clocks,
``make power`` gave 73.1 uA for the same logic, so the total was about 143 uA.

Cause
-----

Every fF on the 256 MHz clock costs about 0.31 uA, and the counters count
about 8,350 clocks a window. The earlier estimate had left out every wire.

Fix
---

The logic now has two cells on clk, explicit read gates, cheaper counter
stages and a gated division (56.7 uA by ``make power``, attempts in
doc/failures/logic-clock-power.rst). On the analog side the six oscillator
comparators' class-A gain inverters drew 1.66 uA each from ``vdd`` because
``out`` rested at 0.51 V. A narrow, long follower lets ``out`` rest near
0.65 V, and they now draw about 0.6 uA each (doc/comparator.rst). The
transistors draw 63.7 uA and the total is about 120.4 uA (current bench at
typ). The project's aim of 112 uA is not met; it stays in signoff/pending as
``supply_margin``.
