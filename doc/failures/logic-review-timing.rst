Division timing, gate hold and REF timeout
==========================================

A review of ``nyarc_ctrl`` found four faults. All four are fixed in
``rtl/nyarc_ctrl.sv``, and the ports, the conversion sequence and the dither
are unchanged.

Division setup at the slow corner
---------------------------------

The division read ``high`` and ``low`` through their read gates, negated and
added them, and subtracted the total from the remainder, all in one control
clock. At the slow corner (1.08 V, 125 C, 5% derate) the path from
``reading`` into the remainder took about 8.0 ns against a 3.906 ns clock,
and the remainder loop alone took 6.65 ns. The worst setup slack was
-3.14 ns.

The first step of the division now stores ``high`` as the remainder and the
total in ``total_held``, and the division advances on every second control
clock only, so it takes 32 clocks instead of 16. ``design/logic_timing.sdc``
declares the division's paths as multicycle paths of 2. Synthesis now maps for
delay, so abc buffers the wide enable fanouts that otherwise left single-cycle
paths at 4.9 ns. OpenSTA on the synthesized netlist at the slow corner gives a
setup slack of 2.56 ns on the two-clock paths and 0.93 ns on every one-clock
path on ``clk``.

Prescaler gate hold
-------------------

The prescaler was gated by a plain AND cell whose enable (``running`` and not
``window``) is launched at the rise of ``clk``, so it failed the clock-gating
hold check at both corners. The prescaler now has its own ``sg13g2_lgcp_1``.
OpenSTA gives a hold slack of 1.18 ns at its enable at the slow corner, 0.74 ns
at typical and 0.50 ns at 1.32 V and -40 C. The gate draws about 4.8 uA from
``clk`` during the whole conversion.

False REF timeout
-----------------

``toggle_seen`` sampled ``ref_toggle`` on the tick with no synchronizer, and
the timer's asynchronous clear was the comparison of the two. A REF rise just
before a tick edge could make a runt clear that left some timer bits set, and
``timed_out``, decoded from the ripple timer, drove ``en`` directly.

``ref_toggle`` now passes through two flops on the tick's falling edge, and a
third flop clears the timer for one whole tick. The clear changes only at the
tick's fall, half a tick away from the timer's counting edge.
``timed_out`` is a flop on the tick's fall. The timer counts 63 ticks instead
of 64 to make up part of the synchronizer's delay, and the testbench's upper
bound rose from 1,048 to 1,064 clocks with the lower bound kept at 1,024.

Counter wrap not flagged
------------------------

The overflow check looked at bit 14 of the counts at the window's end, so a
counter that wrapped past 32,767 could pass with a total in range. Each
counter now sets a flag when its top bit falls, which holds until the
counters are next cleared. The testbench runs REF at 640 clocks a period with
``phase`` high 85% of it. The high count wraps to about 2,060, the total
looks like 8,192, and ``error`` is set. The same case fails on the previous
logic.

Current
-------

``make power`` gives 79.9 uA, up from 70.1 uA. The prescaler's gate adds
about 4 uA, the tick-rate synchronizer and flags about 2.5 uA, and the
delay-mapped division logic and ``total_held`` about 3 uA.
