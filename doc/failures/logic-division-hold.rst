Division registers miss hold with propagated clocks
===================================================

``design/logic_sta.tcl`` takes the clocks as ideal. Run with
``set_propagated_clock [all_clocks]`` at the slow corner, the paths from the
control registers into the remainder, the quotient and ``total_held`` miss
hold by up to 0.27 ns on the netlist with the control gate on ``clk`` and
0.30 ns on the netlist with it below the low gate. The division clock comes
through one gate more than the control clock, so ``step`` changes before the
division registers capture at the same edge, and a register could load the
next step's value.

The cause is the skew of the gate chain, which a clock tree would balance or
hold buffers would cover. Neither is in the flow yet, so the fix is open. It
must be made before layout is signed off, for example by giving the control
registers the same number of gates as the division registers or by letting
the clock tree balance the two. With the division gate directly below the low
gate, both clocks come through two gates and hold is met with 0.30 ns to
spare, but ``make synth power``'s flow then gives 58.9 uA instead of 56.7 uA,
because the gate's clock pin sees every low count. That netlist was not kept.
