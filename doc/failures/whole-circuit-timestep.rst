Whole circuit stops with timestep too small
===========================================

Every transient of the whole analog circuit (bias, transconductor, trim,
one-shot, REF, A, B and the phase latch) stops with ngspice's "timestep too
small" between 0.4 and 3.7 us, always within a few nanoseconds of one of REF's
comparator crossings. The conversion deck with the logic in cosimulation runs
further: its runs at zero input and at -40 mV stopped in the same way at 9.8
and 22.8 us, after 19 and 54 minutes of CPU, while its +40 mV run completed
(50 us, about 100 minutes of CPU). ngspice names a node driven through a resistor into a
gate (``inp``, ``vref``, ``trim6``), whichever the run happens to blame, and
the step collapses from about 1 ns to 2.5e-21 s without Newton converging.
Each block alone, and the three oscillators with the bias and the
transconductor but without the one-shot and the phase latch, run 3 us
cleanly.

The cause is not found. These runs, each on the same netlist at typical, did
not remove the stop: more and less strict tolerances (reltol 1e-3 and 5e-3,
abstol 1e-10 and 1e-11, vntol 1e-5 and 5e-5, gmin 1e-10), a 1 ns maximum
step, itl4 of 40 and 100, the KLU solver, a larger pivot ratio, no rshunt,
ideal resistors in the common-mode sense string, pure capacitors in place of
cap_cmim, REF's dither plates tied down, wider devices in the comparators'
output inverters, larger bleeds on the comparators' idle sides, and 2 to 3 fF
of wire load on every comparator and latch node. The trapezoidal rule stops at
the first crossing and Gear of order 2 a few crossings later. Backward Euler
(Gear of order 1) ran 3 us without a stop, at about 250 s of CPU a simulated
microsecond.

The same runs show the cost of the circuit as drawn: about 456 transistors
with PSP's internal nodes (2,626 unknowns), 4.7 Newton iterations a
timepoint and about 1,300 timepoints a REF period, which is 80 to 90 s of CPU
a simulated microsecond. One conversion (about 50 us) would take over an
hour, against the ten minutes that the plan's CPU budget assumed.

Until it is mended, every bench of the whole circuit (convert, span, offset,
trim, acquire, supply, current, startup) fails in CI on this error and its
rows stand in signoff/pending. The next steps are to find the device whose
evaluation fails at the crossing (a reduced circuit that reproduces it in
seconds), and to cut the device count and the timepoints a period (custom
latches in place of the kit's flip-flops in the phase latch and the one-shot,
fewer logic edges a period).
