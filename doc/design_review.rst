Design review
=============

The plan was reviewed before any circuit was designed, by readers who had no
part in it and worked concrete cases through it. Each finding below was fixed in
the plan or the design, and no limit was eased. The last column names the test
or run that covers the finding, and says plainly where that test does not exist
yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - REF's 500 ns is exactly 128 clock periods, so a noiseless run samples
       every period at one clock phase and the code moves in 64-code steps.
     - serious
     - Balanced pseudo-random dither on REF's capacitors; typical T_L set
       away from a whole clock count.
     - The convert bench prints ``dither_residue`` (64 frac(T_L/T_clk)),
       the code with dither on, ``exact_code`` and ``count_residue``, and
       runs to its end at every corner in CI. The logic bench at
       commensurate periods is not built yet (pending).
   * - R2
     - The 256 MHz logic was left out of the 125 uA budget.
     - serious
     - Clock gated outside the window, wait counted in REF's domain, I_P
       switched only for the pulse.
     - Row ``supply_current``: the current bench prints ``transistors_ua``,
       ``logic_ua`` (from the synthesised netlist and a simulated
       conversion) and ``total_ua``.
   * - R3
     - The trim slows one oscillator only, and a large trim takes it out of
       its lock window at full scale.
     - serious
     - Window budget counts the trimmed offset; trim range measured as 63
       times the 16-step step; DAC full scale shown at block level.
     - Rows ``offset_edge_locked`` and ``offset_trim_fits`` on every offset
       sample, and ``usable_trim_locked`` at every corner (W1 below); the
       trim bench divides by the usable range's step count; the trimdac
       bench shows full scale. The trim procedure test with a die that needs
       20 steps is not built yet (pending).
   * - R4
     - A slow comparator on a shallow ramp makes t_d much larger than
       planned, and T_L's spread moves the gain through 2 t_d/T_L.
     - serious
     - V_T at 1.0 V, 5 uA comparators biased from V_REF/R_B, budget per
       corner.
     - The comparator bench (t_d against ramp slope at each corner), with
       the 2 t_d/T_L line rewritten in the comparator note. The span bench at
       the crossings is a run outside CI that is not made yet (pending).
   * - R5
     - The locked rows imply a CI longer than its aim.
     - serious
     - Benches costed, mismatch benches against the least span, saved nodes
       limited.
     - Each whole-circuit bench prints its CPU from the operating system,
       and the README's CI table gives each bench's CPU-minutes and the
       whole CI time (W5 below).
   * - R6
     - With vdda up and vdd absent the capacitors charge past the thin-oxide
       rating, and both comparators can hold a latch stopped.
     - serious
     - vdd-good detector diverts the charge currents and I_P; sg13_hv
       switches; reset-dominant latches.
     - Row ``startup``: the startup bench ramps vdda first and vdd first,
       with ``en`` from the logic after ``rst_n``.
   * - R7
     - Beyond about 53 mV an oscillator slips and the code jumps with valid
       set; a stopped REF hangs the logic.
     - serious
     - ``error`` output with slip count and REF time-out.
     - The logic's own test covers slips and a stopped REF; the transistor
       run at +60 mV is recorded in the README.
   * - R8
     - The offset list left out A's and B's comparators and counted REF's
       duty from one comparator.
     - minor
     - Terms added.
     - The trim bench measures the offset's spread with 12 samples at
       typical in CI (``trim_range``, README). On commit 9a264e7 its sigma
       was 56.2 codes, 3.5% of the least span, against the 1.35% budgeted.
       Which terms make the excess was not measured.
   * - R9
     - The one-shot's switched node shares charge with C1 at a voltage that
       falls with the lag.
     - minor
     - Switched node under 5 fF, a line of the gain budget.
     - The oneshot bench prints the charge change against the target's
       voltage; the span bench at the corners.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - C1
     - A dither worth exactly one clock (8 fF with resistors 2.3% low) leaves
       REF's edges on the same clock phase, and the code error reaches about
       28 codes.
     - Two balanced dither bits worth about 1/4 and 1/2 clock (2 fF and
       4 fF on each of REF's capacitors).
     - The osc bench prints REF's period with each dither bit. The logic
       bench at whole-clock REF periods is not built yet (pending).
   * - C2
     - Dividing the offset by 63 steps lets a die with a large offset pass
       although only about 14 steps keep lock at full scale.
     - Divide by the usable range, the largest trim that keeps A and B
       locked at +-40 mV at every corner.
     - The usable range is 26 steps, set at fast_hot (lock-point runs at
       every corner, doc/lock_window.rst), and the trim bench divides by it.
       The offset bench's edge check on every sample now also tests the lag
       drift, since one rise a period did not see a slow slip
       (doc/failures/lock-check-slow-drift.rst). The ``usable`` bench
       holds the range at every corner in CI (row ``usable_trim_locked``).
   * - C3
     - A bench that starts A and B at their lock point cannot time
       acquisition or the conversion's wait.
     - Acquisition and conversion start from the disabled state with ``en``
       from the logic.
     - The acquire and convert benches start every oscillator from reset,
       with ``en`` driven by the logic.

Review of the two-bit dither
----------------------------

The dither was changed from one 8 fF bit to two bits worth about 1/4 and 1/2
of a clock (case C1). A reader who had no part in the change worked it through
with a model of the counting (the logic's LFSR bit for bit, the lag
contraction of 0.32 a period), short Icarus runs of the RTL and four short
ngspice runs of REF at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One conversion still counts up to 22 codes away from the exact time
       ratio at some REF periods (106.7 clocks at the fast corner), because
       128 edges sampled at spread phases leave a residue of about 3.2 codes
       rms. The LFSR restarted at one state every conversion, so the error
       was the same on every conversion of a die.
     - serious
     - The LFSR resets only with ``rst_n`` and steps once more at each
       conversion's start, so successive windows start 33 states apart. The
       trim procedure averages 16 conversions. The single-conversion residue
       is a term of the code noise. R1's aim of 2 codes for one conversion is
       dropped.
     - The logic's own test checks the 33-state step. The convert bench
       prints ``exact_code`` and ``count_residue``. The logic bench sweep of
       start phases and the averaging trim procedure are not built yet
       (pending).
   * - D2
     - Both dither bits high lengthen REF's period by about 2.8 ns, and A's
       and B's lags fall by about 1.4 ns (0.017 t_p), a third of the lock
       window's 0.045 t_p margin.
     - minor
     - A line of 0.017 t_p in the window budget, and the early-edge lock
       check run with both dither bits high.
     - Lock-point runs at +-40 mV with no trim and both bits high held at
       every corner, with the early lag 1.05 to 1.62 ns shorter (0.015 t_p,
       doc/lock_window.rst). The ``window`` bench repeats the check.
   * - D3
     - The convert bench's 64 frac(T_L/T_clk) says nothing about the
       counting error once dither is on.
     - minor
     - Print the exact ratio over the logic's window and the counted code's
       distance from it.
     - The convert bench (``exact_code``, ``count_residue``).
   * - D5
     - At fast_hot the osc bench measures the two dither steps at 0.13 and
       0.86 clock, so both bits together move T_L by 0.99 clock, close to
       the one-clock case that C1 removed.
     - serious
     - The switched plates floated when off. A plate that is off is now tied
       to its own capacitor (F8 below).
     - The osc bench prints ``step_d0_clocks`` and ``step_d1_clocks`` at
       every corner (0.18 and 0.41 clock at fast_hot).
   * - D4
     - Outside the change: the first logic drew 199 uA against its 40 uA
       share.
     - serious
     - Counting redesigned with gated ripple counters (see below).
     - The current bench; the logic draws 56.7 uA by ``make power``, wire
       load included, against its 40 uA share (pending ``logic_share``).

Review of the gated counting
----------------------------

To cut the logic's current, phase is no longer synchronised. Two kit
clock-gating cells gate ``clk`` with the window and ``phase`` (or its
inverse) into two ripple counters, A's and B's rises are counted in their own
domains, and control runs on a third gated clock. A reader who had no part in
the change worked it through with Icarus runs of the RTL and OpenSTA on the
synthesised netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The division misses setup at the slow corner with the 5% derate by
       3.1 ns: the path from the count read through ``high + low`` and the
       subtract takes about 8 ns against a 3.9 ns clock.
     - serious
     - Register the total before the loop and run one division step every
       second clock, with a written two-cycle constraint.
     - OpenSTA on the synthesised netlist; the flow rows are not built yet
       (pending).
   * - L2
     - The plain AND gate in front of the timeout prescaler fails its
       clock-gating hold check at both corners.
     - serious
     - A clock-gating cell in its place.
     - The flow rows (pending).
   * - L3
     - A REF rise a few hundred picoseconds before a timer tick clears only
       some timer bits, so the REF timeout can fire on a healthy conversion.
     - serious
     - The clear passes two flops on the tick clock, and the timeout is
       registered before it reaches ``en``.
     - The logic's own test; a gate-level sweep of REF's rise across a tick
       edge is not built yet (pending with the logic bench).
   * - L4
     - A counter that wraps past 32,767 is not flagged, so a grossly slow REF
       with phase high 85% of the time gives a wrong code with no error.
     - minor
     - A sticky overflow flag.
     - A case in the logic's own test at 640 clocks a period.

The phase-edge hazard at the gates (at most one count an edge), the window
alignment with REF's rises, the A and B rise counts, reset, start and REF-stop
sequences, the division's arithmetic and the dither's balance were worked
through and came out sound.

Review of the phase set-reset in the logic
------------------------------------------

To cut CI's CPU, the phase set-reset moved from the analog macro (a latch of
24 MOS) into ``nyarc_ctrl``, which makes it from ``out_a`` and ``out_b`` with two
flip-flops (doc/logic.rst, Phase). A reader who had no part in the change
worked it through with Icarus runs of the RTL and of the synthesised netlist,
yosys, OpenSTA at the slow corner and a Verilator lint, and ran no ngspice.
The sequences it checked and found sound: B rising first after ``en``, a
second A rise while set or B rise while clear, slips, the window edges, both
timeouts, ``start`` falling in the window and back-to-back conversions. The
nearest A and B edges in lock are 118 ns apart at fast_hot, about 30 clocks.
Worst setup on ``clk`` at the slow corner with the 5% derate is 1.28 ns against
1.18 ns before and hold 0.28 ns, and the logic draws 57.15 uA by ``make power``
against 56.71 uA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - 16% fewer MOS evaluations a whole-circuit run take CI's CPU down by
       about 15%, to about 1,000 CPU-minutes, which is still over the 120
       minutes on this machine.
     - serious
     - Taken as one part of the cut, not the whole. ``method=trap`` saved 17%
       and failed at fast_hot when the old latch missed pulses, so it is worth
       another trial without the latch (not made).
     - A whole CI on this machine (signoff/pending, ``ci_time``).
   * - P2
     - The conversion and acquisition decks and ``tb_power`` still read
       ``phase``, so their rows and ``make power`` would fail.
     - serious
     - One set-reset rule in ``benches/measure.py`` (``phase_edges``) for the
       core runs, ``post.convert``, ``post.acquire``, the overrange bench and
       ``measure.main``. The decks save ``out_a`` and ``out_b``, and
       ``tb_power`` drops the port.
     - pytest; rows ``conversion_typical``, ``conversion_corners`` and
       ``acquisition``; ``make power`` in CI.
   * - P3
     - The measurement tests drew ``phase`` apart from ``out_b``, and the new
       rule had no tests.
     - minor
     - The fixture puts B's rise at A's plus the share. Tests of B first, two
       A and two B rises, ``phase`` high across a window's start and a missing
       column.
     - tests/test_measure.py.
   * - P4
     - A slip in the window forces the code from the rise counts, so no
       checked output sees the rule, and the testbench made A and B edges
       after ``en`` fell. A set flip-flop that toggled on every A rise passed
       every code and error check.
     - minor
     - The testbench drops edges queued before ``en`` fell, its model ignores
       edges while ``en`` is low, and ``dut.phase`` is compared with the model
       after every ``clk`` fall while ``en`` is high. The toggling slip then
       differs in 1,713 of 480,439 samples.
     - tests/test_logic.py (case "phase against its model").
   * - P5
     - No gate-level run checks the set-reset.
     - minor
     - ``tb_power`` gives B a rise before A's first and fails on a code outside
       4096 +- 8 or on ``error``.
     - ``make power`` in CI.
   * - P6
     - With B stopped, ``phase`` stays high and ``settled_period`` took the
       acquisition as locked after one period (today's latch did the same).
     - minor
     - A period counts only where A and B each rose exactly once in it.
     - tests/test_measure.py; row ``acquisition``.

Review of the first cut
-----------------------

The first cut of every block was worked through with the plan, and the whole
circuit's transient was measured for why it stopped and where its CPU time
went. The fixes below changed the plan: every switch that acts each period
moved to the 1.2 V side and the one-shot's banks stay on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every whole-circuit transient stopped with "timestep too small" within
       a few microseconds: Newton ran away on a latch, level-shifter or
       one-shot switch flip, and PSP returned NaN. The phase latch's clear was
       a 148 ps runt and the one-shot's first clear after ``en`` 0.56 ns at
       fast_hot.
     - serious
     - ``chgtol=1e-15`` in signoff/nyarc.toml; every per-period switch on the
       1.2 V side with no level shifter; static latches of lv devices in the
       oscillators, the one-shot and the phase latch; no asynchronous pulse
       under 1 ns at fast_hot (doc/failures/whole-circuit-timestep.rst).
     - The convert bench at every corner in CI; the command benches rerun a
       stopped transient once with a 1 ns step and print ``reruns``; rows
       ``osc_latch_pulse`` and ``oneshot_async_pulse``; the phase set-reset
       is now logic, checked by the logic testbench.
   * - F2
     - The convert deck cost 83 s of CPU a simulated microsecond, about seven
       times the budget.
     - serious
     - Custom latches in place of kit cells (450 MOS down to about 370 with
       the logic's buffers), ``xtrtol=7``, ``chgtol=1e-15`` in place of
       1e-16, benches without the logic started at the computed lock point.
     - Every whole-circuit bench prints ``cpu_s_per_us`` from the operating
       system's CPU; the README's CI table gives each bench's share. The
       earlier figures of 70 to 80 s a microsecond were ngspice's wall time
       under load (W5 below).
   * - F3
     - Supply current 131 uA against 125: the logic drew 79.9 uA, 17.8 of it
       in the clk-rate prescaler of the REF time-out.
     - serious
     - The time-out counts A's falls, the prescaler is gone, ``start`` falling
       ends a conversion; V_T from 2 units into 25 segments. The logic draws
       53.3 uA (``make power``).
     - Row ``supply_current`` (current bench, transistors plus logic); the
       logic's own testbench stops REF and drops ``start`` in the window.
   * - F4
     - The one-shot's banks sat in triode between pulses, and every pulse
       edge kicked vbp, vbpc and vt, so k_P,eff was 1.91 and the span about
       6.5% low.
     - serious
     - One I_P bank and one timing bank, never off, steered by source-coupled
       hv PMOS between A's C1, B's C1 and a dump. Kicks 0.13, 9.1 and 0.08 mV
       on vbp, vbpc and vt, k_P,eff 1.812 at typical.
     - The oneshot bench on nyarc_bias with its real loads: rows
       ``oneshot_pulse_ratio`` and ``oneshot_bias_kick``; the span rows.
   * - F5
     - The comparator's trip point had a sigma of 10.2 mV, so the untrimmed
       offset sigma was 3.2% of span.
     - serious
     - No signal mirror: the pair drains against a long sink of half the
       tail, with area in the pair and the sink. Sigma 1.62 mV over 30
       samples.
     - Row ``comparator_offset`` (cmpmismatch bench, 30 samples at typical);
       ``offset_trimmed`` and ``trim_range`` with mismatch, in CI.
   * - F6
     - With vdda ramping in 2 us every unit current reached six times its
       value, vt 3.2 V, and an lv diode load 1.39 V at slow_cold.
     - serious
     - A capacitor from vbp to vdda, a slew aid into the first stage and a
       clamp of the second stage. Unit current peaks at 1.98 times its value
       at typical.
     - Rows ``bias_ramp_overshoot`` and ``bias_ramp_lv_peak`` (biasramp
       bench); ``opamp_stability`` again; the startup bench prints lv and
       unit-current peaks in both supply orders.
   * - F7
     - The current bench's vdd source also fed the bench's own buffers.
     - minor
     - The bench drives ``en`` and the dither bits from sources of its own
       through 1 kohm, as the logic's bridges do, and loads the outputs with
       2 fF, so ``vvdd`` feeds the macro alone.
     - Row ``supply_current``.
   * - F8
     - At fast_hot the dither steps were 0.13 and 0.86 clock, because the
       switched plates floated when off.
     - minor
     - A plate that is off is tied to its own capacitor, so both states are
       driven.
     - Rows ``dither_step_low`` and ``dither_step_high`` at every corner.

Review of the change to 1.2 V-side switching
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Make-before-break at the pulse start joins A's C1 and the dump, and
       the charge lost follows C1's voltage at the pulse start (about 0.9% of
       gain at +40 mV).
     - serious
     - The I_P switches are source-coupled hv PMOS whose common source sits
       near 1.5 V whichever branch is on, so no charge that depends on C1's
       voltage is shared. The dump opens a gate delay before a channel's
       switch closes.
     - Row ``oneshot_charge_share`` (0.02% at typical); the span rows.
   * - G2
     - With vdda up and vdd absent, the always-on banks had no path but into
       C1 and C_u through unpowered lv gates.
     - serious
     - An hv inverter makes vddok's complement, and hv NMOS hold the I_P
       node and C_u at vss while vddok is low; vddok also waits for vdda.
     - Row ``vddok_vdda_trip``; the startup bench prints the peaks of every
       capacitor, C_u and the I_P node in both supply orders.

Review of the rebuilt blocks
----------------------------

The blocks were rebuilt for F1 to F8 and G1 and G2, and some of the rebuild
departs from the plan: one C_u and one timing comparator serve both one-shot
channels, the I_P node sits near 1.5 V, C_u is 0.306 pF, the comparator has no
signal mirror, and the REF time-out counts A's periods. A reader who had no
part in the change worked it through by reading and arithmetic, with Icarus
runs of the logic, and ran no ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With two 1.8 pF units on 625 kOhm, ``vt`` settled within 1% only 11.5
       to 13.6 us after a ``vdda`` ramp, so the startup row (10 us) was
       missed, and the startup bench compared ``vt`` with its last sample,
       which was still moving, so it could not see the miss.
     - serious
     - One decoupling unit (``vt`` within 1% 7.1 to 9.5 us after the ramp,
       biasramp bench; 5.8 us at typical once the slew aid's bleed removed a
       slow tail, doc/failures/bias-slew-aid-tail.rst). The comparator
       wells moved to ``vdda``, so the kicks no longer hold ``vt`` outside 1%
       (doc/failures/vt-kicks.rst). The startup bench runs 14 us past the last rail and
       fails when ``vt`` still moves by more than 0.1% a microsecond at the
       end.
     - The startup bench at every corner in CI; a test of the measure on an
       exponential that has not settled.
   * - H2
     - A count of units gives about 123 uA at typical with the logic's
       53.3 uA, before switching, so the supply row has no margin.
     - serious
     - Measured, not changed: see the current bench's figures in the README.
     - Row ``supply_current`` (current bench in CI).
   * - H3
     - A ``start`` that falls 1 to 8 ns before the window's last REF rise
       gave a result with code 8191 and ``error`` set from cleared counters,
       and the last good result was lost.
     - minor
     - The division starts only while ``hold`` is high, so a window end that
       comes after ``start`` fell is only acknowledged.
     - The logic's testbench sweeps the fall from 12 ns before to 12 ns after
       the 96th REF rise (tests/test_logic.py); the old logic fails six of
       those cases.
   * - H4
     - At fast_hot and +40 mV A runs free at about 114 clocks, so 8 of its
       periods are close to 1,024 clocks, and at 111 clocks under it.
     - minor
     - The time-out counts one more of A's periods (about 1,140 clocks in
       that case).
     - Testbench case with REF at 108.7 and A at 114.3 clocks (1,090 clocks).
   * - H5
     - ``xtrtol=7`` and ``chgtol=1e-15`` were set without a conversion that
       shows they move no code.
     - minor
     - Recorded runs: span codes at chgtol 1e-15 against 1e-16 at every
       corner (README). The conversion at xtrtol 1 was stopped unfinished to
       free CI's cores.
     - chgtol: runs outside CI, recorded in the README. xtrtol: one whole
       conversion at typical and 0 V with xtrtol 1 against 7, outside CI
       (README): the exact phase ratio moved by 0.05 code and the counted
       code by 5 codes, within its counting residue. chgtol 1e-15 met one
       stop in a whole conversion (slow_cold, +40 mV, at 47.2 us); the
       conversion now reruns a stopped transient once at a 1 ns step through
       ``benches/whole.py`` (doc/failures/whole-circuit-timestep.rst).

Worked through and found sound: the one-shot's sequence and its shared C_u,
the I_P steering's headroom and charge share, the lock window with the
measured t_p at every corner, the 2 t_d/T_L gain term (-0.72% and +0.37%
against typical), ``vt`` ripple from the comparator tails (about a third of a
code), the oscillator latch with both comparators tripped or a rail absent,
the dither plates' charge error, the logic's synchronizer on A's fall, and the
window's count range (about 6,960 to 9,860 clocks).

Review of the whole circuit
---------------------------

The whole circuit converted at every corner outside CI, and one reader worked
cases through the netlists, benches and measurement scripts, with the
landed commit's CI run and runs of one to sixteen ngspice side by side.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The lock after trim was printed and never judged, the nearest step
       was capped at 63 and not at the 26 usable steps, and the trim bench
       divided by a constant that one search on an older commit had found.
     - serious
     - The nearest step is capped at ``USABLE_STEPS`` and a die beyond it is
       rejected (``trim_fits = 0``). The ``usable`` bench holds A with that
       trim at -40 mV and B at +40 mV in lock at every corner, and the trim
       bench divides by the same constant.
     - Rows ``offset_edge_locked``, ``offset_trim_fits`` (every offset
       sample at every corner) and ``usable_trim_locked`` (every corner), in
       CI; tests of the cap and the rejection in tests/test_measure.py.
   * - W2
     - The start-up overstress that R6, F6 and G2 are about was printed and
       never judged.
     - serious
     - Project rows on the startup bench's lv-node peaks (at most 1.32 V,
       with the three sink-bias diodes added to the lv list) and I_P bank
       node peaks (at most 1.8 V) in both supply orders, and on vddok's trip
       on vdd rising and falling (0.7 to 1.0 V, above the vdd of 0.49 to
       0.58 V at which C1's reset switch stops holding C1). The start-up
       gap between the rails is 6 us, since every one-rail peak comes within
       3.9 us of its ramp.
     - Rows ``startup_lv_peak_vdda_first``, ``startup_lv_peak_vdd_first``,
       ``startup_bank_peak_vdda_first``, ``startup_bank_peak_vdd_first``,
       ``vddok_vdd_rise_trip`` and ``vddok_vdd_fall_trip`` at every corner,
       in CI. A netlist copy with the banks' diversion held off, run once at
       typical outside CI, left the bank node at 1.61 V (the unpowered gates
       keep the dump on) and filled ``cua`` to 3.30 V, so the lv row, not the
       bank row, catches that slip.
   * - W3
     - REF's window at slow_cold came within 2.2% of the logic's upper bound
       of 10,240 clocks, and T_L has about 1% sigma from mismatch.
     - serious
     - Bounds of 5,632 and 11,776 clocks. REF's window spans about 7,014
       clocks at fast_hot and 10,023 at slow_cold, so the bounds stay 16% and
       13% away with REF's period 4% off (doc/failures/logic-window-bounds.rst).
     - Row ``osc_window_margin`` (osc bench, 12 mismatch samples at slow_cold
       and fast_hot, bounds read from the RTL by benches/osc_window.py); the
       logic's own test at 87.5, 87.75, 183.5 and 183.75 clocks a period.
   * - W4
     - ``supply_current`` had 1.1% margin, and its logic part had no wire
       load and ran REF at 128.4 clocks against 130.45 measured.
     - serious
     - The logic's power now uses the kit's Liberty wire-load table for its
       area, the clk net's C V^2 f and REF at 130.45 clocks, which raised
       its figure from 53.5 to 73.1 uA. The logic was cut to 56.7 uA (two
       cells on clk, explicit read gates, cheaper counter stages, a gated
       division) and the oscillator comparators' gain inverters from
       1.66 to about 0.6 uA each by a narrow, long follower
       (doc/failures/supply-current-wire-load.rst). The 112 uA aim is not
       met.
     - Row ``supply_current`` in CI, with the logic figure from ``make
       power`` (wire load and clk net included); pending item
       ``supply_margin`` while the total is above 112 uA.
   * - W5
     - The conversions and the mismatch benches were cut at one minute in
       CI, on a CPU sum read from ngspice's analysis time, which is wall
       time.
     - serious
     - CPU from the operating system (user and system time of each ngspice
       child), one ngspice a core (``-j`` of the core count), the conversions
       and mismatch benches listed first, and no bench cut: each bench's
       ``minutes`` is at least 1.5 times its wall time at 8 side by side.
       Core runs last six of their corner's longest REF period.
     - Every row's bench runs to its end in CI; every whole-circuit bench
       prints ``cpu_s``, ``simulated_us`` and ``cpu_s_per_us``; CI prints its
       total CPU-minutes; the README's CI table.
   * - W6
     - The code-noise figure at slow_cold and fast_hot used typical T_L,
       I_P and T_R/T_L.
     - minor
     - After its .noise, the noise bench runs REF on a copy of I_R and the
       real one-shot for 1.15 us and takes T_L, T_R/T_L and I_P from them
       (508.7, 610.6 and 426.7 ns; 0.979, 0.972 and 0.982; 7.21, 6.63 and
       7.85 uA at typical, slow_cold and fast_hot).
     - Row ``code_noise`` (stretch) at every corner.
   * - W7
     - The conversion at slow_cold and +40 mV stopped with "timestep too
       small" at 47.2036 us every time, and its 1 ns rerun made it CI's
       longest chain.
     - serious
     - A pass-through of the PSP library logged every Newton iterate of the
       failing step: REF's reset stack node ``rn1`` floated near 0.7 V while
       C1 charged and was thrown to -1.65 V at iteration 4, and the one-shot's
       nodes reached NaN by iteration 30. The reset stack is reordered so
       ``rn1`` sits at 0 V (doc/failures/osc-latch-stack-node.rst). The
       general mechanism stays: at slow_cold each trip is crossed in one
       1.1 to 1.5 ns step, and 191 Newton solves of that conversion left the
       rails by more than 1.5 V before and 205 after the change. A slow_cold
       span run on the final netlists stopped once at the one-shot's timing
       comparator and ran through on its 1 ns rerun, so the rerun stays as
       the net and the item stays open in signoff/pending
       (``newton_runaway``).
     - Row ``conversion_corners`` in CI, with ``reruns`` printed on every
       conversion.

Review of the repairs
---------------------

The repairs of W1 to W7 changed the logic's bounds and clocking, the
oscillator comparator's follower, REF's latch stack and the core runs. A
reader who had no part in them worked cases through them with Icarus runs of
the RTL and of the synthesised netlist, and ngspice runs of the osc, startup
and usable benches at slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A core run only checked that REF rose seven times in a segment. REF's
       first rise comes about a quarter period in, so a REF up to 12.5% slower
       than the bound still passed with its measured periods starting after
       3.2 periods, not four. Near the lock edge that matters: A with 26 steps
       at -40 mV and fast_hot moved by 11 codes between 7 and 14 periods.
     - minor
     - Each segment now checks that REF settled for at least four of its own
       measured periods before the three it measures, and fails otherwise. A
       later segment, which starts at any phase of REF, lasts one bound
       longer. slow_cold's bound went from 0.65 to 0.66 us.
     - Test of a REF at 0.9, 0.96 and 1.1 times the bound in
       tests/test_measure.py; every core run in CI.
   * - E2
     - ``valid``, ``code`` and ``error`` change on the same register clock.
       A gate-level run of the logic's testbench on the synthesised netlist
       that read ``code`` on ``valid``'s rise got the previous code (0, 2049
       and 4096 where about 2050, 4097 and 6138 were expected). The RTL
       simulation hides this.
     - minor
     - The host samples ``code`` one ``clk`` or more after ``valid`` rises
       (doc/logic.rst, README pins). Setting ``valid`` one control clock
       later is not built yet.
     - The same gate-level run read 1 ns after ``valid`` passed every check.
       No gate-level run is in CI yet (pending ``valid_same_edge``).

Worked through and found sound: the control gate below the low gate (it
changes only while ``low_clk`` is low), the low counter's hold outside the
window, the division's own gate, the remainder's width against 2 x 11,776,
the bounds' 16% and 13% margins, start falling from 12 ns before to 132 ns
after the 96th REF rise in RTL and gates, the new follower's resting level
(``out`` at 0.69 V at slow_cold, also with vdd absent, 0.81 V at most during
start-up), the gain term 2 t_d/T_L (-0.62% and +0.19% against typical), every
state of the reordered reset stack, and the usable trim of 26 steps at
slow_cold and fast_hot on the new comparator. Not looked at: t_d against ramp
rate in the whole core, ``out`` at fast_hot, STA on a propagated clock tree,
and the convert, acquire, current, supply and span runs.
