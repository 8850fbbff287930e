Phase latch stuck when B rises first
====================================

The first phase latch was a phase-frequency detector: two flip-flops set by A's
and B's rises, both cleared once both were set. After ``en`` the three
oscillators start together, and at -40 mV B's larger charge current takes it
to its threshold before A. B's flip-flop was then already set when A rose, so
every later A edge cleared both at once, and ``phase`` gave a pulse of about
0.4 ns each period: the conversion deck's run at -40 mV counted 6 codes in
every period instead of about 3,200. The detector remembered an edge that a
set-reset from A's rise to B's rise must forget.

The analog latch that replaced it set on A's rise and was cleared by a short
pulse made from B's rising edge, so a B edge that came first left no state
behind, and a phase bench checked both orders at every corner, where the first
latch missed by 399.6 ns at typical. The phase set-reset is now two flip-flops
of the logic (doc/logic.rst, Phase). A B rise while ``phase`` is low changes
nothing there either, and the logic testbench's case "B rises first after en"
checks it.
