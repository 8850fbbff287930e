# NYARC

NYARC is a hard macro on IHP SG13G2 that digitizes the ±40 mV output of a
resistive current-sense bridge (0.6 V ±50 mV common mode) into a 13-bit code.
Three identical two-capacitor relaxation oscillators do the conversion. The
reference oscillator (REF) runs free at about 2 MHz and locks oscillators A and
B through a one-shot charge injector. A transconductor turns the bridge voltage
into opposite changes of A's and B's charge currents, which move their locked
phases apart, and the logic measures the time from A's rising edge to B's as a
share of REF's period with a 256 MHz clock. Every term of the gain is a ratio of
rppd resistors, cap_cmim units and mirrors against the 0.5 V reference.

```
            vdda 3.3 V                                   vdd 1.2 V
  vref ──► [bias: op-amp, R_B, V_T, vdd-good] ── vbp, vbpc, vt ──┐
                                                                  │
  inp ──►  [gm: degenerated PMOS pair, R_G] ── ia ─► [osc A] ── out_a ─┐
  inn ──►                                   ── ib ─► [osc B] ── out_b ─┤
                     replica half ────────── ir ─► [osc REF] ─ ref ──┬─┤
                                                      ▲   dither     │ │
  trim[6:0] ► [trim DAC] ─► tsa / tsb                 │              │ ▼
                        [one-shot] ◄── ref ───────────┘   inja, injb │ │
                            └──── I_P pulses into A's and B's C1     │ │
  clk, rst_n, start ──► [nyarc_ctrl: phase, wait, count, divide] ◄───┴─┘
                            └─► en, dither[1:0], code[12:0], valid, busy, error
```

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdda, vdd, vss | supply | 3.3 V analog rail, 1.2 V core rail, ground; either rail may come up first, each rail ramping from 0 over at least 2 us |
| inp, inn | in | bridge outputs |
| vref | in | 0.5 V reference |
| trim[6:0] | in | trim[6] selects B (1) or A (0), trim[5:0] the steps |
| clk | in | 256 MHz counting clock |
| rst_n, start | in | asynchronous reset, conversion request |
| code[12:0], valid, busy, error | out | result, held from valid until the next result and sampled one clk or more after valid rises; error marks a conversion without lock |

## Getting started

You need the tools of this machine kind (ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, OpenSTA, Python 3 with
numpy and pytest) and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that every failure is on the list of open items in `signoff/pending`.

Convert -40, 0 and +40 mV at the typical corner with the whole circuit and the
logic in cosimulation. Each conversion is about 49 us of transient at typical
and takes about 20 minutes of CPU, and the three run side by side:

    make demo

Run the tests, which build everything from source, run pytest, then
`signoff run` on each configuration in `signoff/` with one ngspice a core,
and print the open items:

    make check

`.ci/run` installs what the tests need, runs `make check` and prints its wall
time and the CPU-minutes of every process under it.

## Results

Every figure comes from the schematic; no layout is drawn yet. Unless a line
says otherwise, the figures are from CI of commit a1b9784 (`bash .ci/run` in a
fresh clone with an empty HOME, on 8 cores, read from
`build/signoff/nyarc/spec/values.csv` and each run's `command.log`). Every row
runs to its end in CI.

### Blocks

| Row | Bench | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| opamp_stability | loop | 62.7° | 61.7° | 64.4° | at least 60° |
| transconductor_stability | gmloop | 68.8° | 69.3° | 68.6° | at least 60° |
| transconductor_loop_gain | gmloop | 63.8 dB | 67.6 dB | 57.4 dB | at least 55 dB |
| transconductance_ratio (G R_B, ideal 1.25) | gmdc | 1.2479 | 1.2473 | 1.2471 | 1.2375 to 1.2625 |
| charge_current_ratio (k_0, ideal 0.85) | gmdc | 0.8522 | 0.8528 | 0.8515 | 0.8415 to 0.8585 |
| trim_dac_full_scale (over the 16-step step) | trimdac | 62.94 | 62.91 | 62.90 | 62.5 to 63.5 |
| dither_step_low (stretch) | osc | 0.203 | 0.252 | 0.160 | 0.15 to 0.35 clocks |
| dither_step_high (stretch) | osc | 0.447 | 0.546 | 0.364 | 0.35 to 0.65 clocks |
| osc_latch_pulse | osc | 3.30 ns | 4.53 ns | 3.09 ns | at least 1 ns |
| comparator_delay at 4 mV/ns (stretch) | comparator | 8.11 ns | 11.55 ns | 6.45 ns | at most 7 ns |
| oneshot_pulse_ratio (k_P,eff) | oneshot | 1.812 | 1.816 | 1.810 | 1.773 to 1.827 |
| oneshot_bias_kick (vbp) | oneshot | 0.13 mV | 0.12 mV | 0.14 mV | at most 1 mV |
| oneshot_charge_share (stretch) | oneshot | 0.021% | 0.016% | 0.029% | at most 0.2% |
| oneshot_async_pulse | oneshot | 1.83 ns | 2.79 ns | 1.56 ns | at least 1 ns |
| bias_ramp_overshoot | biasramp | 1.98 | 1.00 | 1.69 | at most 2.5 |
| bias_ramp_lv_peak | biasramp | 0.90 V | 0.74 V | 0.88 V | at most 1.32 V |
| vddok_vdda_trip | biastrip | 2.53 V | 2.77 V | 2.15 V | 2.0 to 2.9 V |
| vddok_vdd_rise_trip (project row) | biastrip | 0.898 V | 0.979 V | 0.800 V | 0.7 to 1.0 V |
| vddok_vdd_fall_trip (project row) | biastrip | 0.859 V | 0.945 V | 0.754 V | 0.7 to 1.0 V |
| code_noise (stretch, from .noise) | noise | 0.60 LSB | 0.53 LSB | 0.71 LSB | at most 1 LSB |
| comparator_offset (trip-point sigma, 30 samples) | cmpmismatch | 1.15 mV | | | at most 2 mV |
| osc_window_margin (project row, 12 samples, least and most) | osc | | 15.96 to 18.75% | 19.41 to 20.82% | at least 10% |

REF's window of 64 periods against the logic's bounds of 5,632 and 11,776
clocks keeps at least 16% margin on every sample (doc/failures/logic-window-bounds.rst).
The comparator's delay grew with its new follower (doc/comparator.rst), so
the stretch row comparator_delay is missed at typical and slow_cold.

### Whole circuit

| Row | Bench | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| span_typical, span_least, span_most | span | 1780.5 codes | 1773.0 codes | 1779.3 codes | 1593 to 1947 codes |
| span_locked (project row) | span | 1 | 1 | 1 | at least 1 |
| gain_low_ratio, gain_high_ratio (least and greatest span over typical) | goals | 0.9958, 1.0000 | | | 0.97 to 1.03 |
| acquisition at -40, +40 mV | acquire | 8, 7 periods | 8, 7 periods | 8, 7 periods | at most 30 |
| supply_current (transistors 63.7, logic 56.7) | current | 120.4 µA | | | at most 125 µA |
| startup, the later of vdda first and vdd first | startup | 5.89 µs | 8.53 µs | 5.17 µs | at most 10 µs |
| startup_lv_peak, vdda first and vdd first (project rows) | startup | 1.121, 1.121 V | 1.127, 1.126 V | 1.120, 1.310 V | at most 1.32 V |
| startup_bank_peak, vdda first and vdd first (project rows) | startup | 1.589, 1.617 V | 1.617, 1.616 V | 1.556, 1.630 V | at most 1.8 V |
| usable_trim_locked (project row, 26 steps) | usable | 1 | 1 | 1 | at least 1 |
| offset_trimmed, 6 samples a corner (least to most; CI of commit 556d925) | offset | 0.02 to 0.24% | 0.24 to 0.74% | 0.06 to 0.87% | at most 1.5% |
| offset_edge_locked, offset_trim_fits (project rows, every sample) | offset | 1, 1 | 1, 1 | 1, 1 | at least 1 |
| trim_range, 12 samples: offset over the 26 usable steps, mean and 3 sigma | trim | -0.024, -0.631 to 0.583 | | | within -0.75 to 0.75 |
| supply_sensitivity (trimmed zero code over both rails' ranges, die without mismatch; CI of commit 556d925) | supply | 0.121% | 0.130% | 0.107% | at most 0.5% |

The supply current misses the project's aim of 112 µA (10% under the limit)
after the attempts in doc/failures/supply-current-wire-load.rst and
doc/failures/logic-clock-power.rst: the logic's figure now includes the kit's
wire-load estimate and the clk net, and the six comparators' gain inverters
draw 0.6 µA each instead of 1.66. The lv-node peak at fast_hot with vdd first
(1.310 V on `ia`) leaves 10 mV to the rating; it comes from vt overshooting
just after the vdda ramp.

The span bench starts REF, A and B at their computed lock point, lets them
settle for at least four REF periods and measures the exact phase ratio over
the next three. `span_locked`, a project row, holds both runs to one rise of
A and B in every measured period and a lag drift of at most 0.05 ns a period.
The acquisition counts REF periods from `en` until the per-period phase code
stays within 1 code, with dither held low through the logic's 1 kOhm output.
The startup bench ramps the rails 6 us apart and runs 14 us past the last one.

The offset bench trims each sample at 27 C and nominal rails (untrimmed code,
then the 16-step code, in one run), caps the nearest step at the 26 usable
steps and rejects a die that needs more (`trim_fits`), then measures the
trimmed code and the lock at the input that pushes the trimmed oscillator to
its window edge (`edge_locked`) at the corner. The `usable` bench holds A with
26 steps at -40 mV and B with 26 at +40 mV in lock at every corner, so the
divisor of `trim_range` is shown again by every CI (doc/lock_window.rst).
The offset samples needed 1 to 5 trim steps. The untrimmed offset's sigma over
the 12 trim samples is 56.2 codes (3.5% of the least span of 1,593 codes),
2.6 times the 1.35% that the plan budgeted (R8 of doc/design_review.rst), and
the trim step is 10.34 to 11.03 codes. The trimmed offset grows from typical
to fast_hot, since the trim is set at 27 C.

The conversions run the whole circuit with the logic in cosimulation, one
a run, from `rst_n` to `valid`. `error` stayed low on all nine.

| Corner | vin | Code | Ideal | Code error | Exact phase ratio over the window | Counting residue | reruns | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | -40 mV | 3205 | 3211.0 | 6 | 3203.58 | 1.42 | 0 | 1088 s for 49.4 µs |
| typ | 0 | 4104 | 4096.0 | 8 | 4093.67 | 10.33 | 0 | 991 s for 49.4 µs |
| typ | +40 mV | 4986 | 4981.0 | 5 | 4983.79 | 2.21 | 0 | 1098 s for 49.4 µs |
| slow_cold | -40 mV | 3197 | 3211.0 | 14 | 3206.17 | 9.17 | 1 | 83 s to the stop at 4.10 µs, then 1264 s for 59.1 µs at a 1 ns step |
| slow_cold | 0 | 4090 | 4096.0 | 6 | 4092.61 | 2.61 | 0 | 1075 s for 59.1 µs |
| slow_cold | +40 mV | 4981 | 4981.0 | 0 | 4978.92 | 2.08 | 0 | 1175 s for 59.1 µs |
| fast_hot | -40 mV | 3207 | 3211.0 | 4 | 3204.55 | 2.45 | 0 | 995 s for 41.7 µs |
| fast_hot | 0 | 4096 | 4096.0 | 0 | 4094.03 | 1.97 | 0 | 935 s for 41.6 µs |
| fast_hot | +40 mV | 4976 | 4981.0 | 5 | 4983.55 | 7.55 | 0 | 1198 s for 41.7 µs |

conversion_typical allows 89 codes and conversion_corners 177; the largest
error is 14 codes. REF's period was 130.96 clocks at typical, 156.96 at
slow_cold and 110.10 at fast_hot. At typical and slow_cold that is 0.04 clock
from a whole count (`dither_residue` 61 of 64), so the count lands up to 10
codes from the exact ratio there (signoff/pending, `ref_fraction`). The
slow_cold run at +40 mV that stopped at 47.2 µs on earlier netlists now runs
through (doc/failures/osc-latch-stack-node.rst). The one at -40 mV stopped at
4.10 µs at REF's C2 trip and ran through on its 1 ns rerun, as did the slow_cold
span run at +40 mV at the one-shot's timing comparator (signoff/pending,
`newton_runaway`). On older netlists A first slipped
between +57.5 and +58.75 mV at typical, and a conversion at +62 mV set
`error` with code 8191 (doc/overrange.rst).

### Simulator settings and CPU

The analog macro is 310 MOS: bias 40, transconductor 46, trim 19, one-shot 60,
REF, A and B 43 each with REF's 16 dither switches in the array. The phase
set-reset is two flip-flops of the logic, which takes A and B anyway. As a
latch of 24 MOS in the macro it cost about 16% of every whole-circuit run's MOS
evaluations (doc/failures/ci-time.rst). The logic's bridges sample the macro's outputs directly, each loaded by
2 fF, and drive `en` and the dither bits through 1 kOhm; the benches without
the logic load and drive these pins the same way (benches/loads.inc), with no
kit cell, which saved about 15% of a core run's CPU against the kit buffers and
tie cells used before (doc/failures/ci-time.rst). CPU follows the count
of MOS evaluations (about 8 us a device and Newton iteration), not the count
of unknowns. A REF period costs about 1,400 accepted time points and 27% more
rejected ones, at about 3.4 Newton iterations a point, and each comparator
trip or one-shot event about 130 of them.

Every whole-circuit bench takes its CPU from the operating system (user and
system time of each ngspice child, `resource.getrusage`) and prints `cpu_s`,
`simulated_us` and `cpu_s_per_us`. ngspice's own "Total analysis time" is the
wall time of its process and says nothing about CPU once runs share cores.
With one ngspice a core a core run costs about 29 to 31 s of CPU a simulated
microsecond and a conversion about 22 s (the CI table below); with 16 runs
on 8 cores each run took 80 s of wall a microsecond and the machine did 23%
less work (runs on commit 9a264e7).

The tolerances in signoff/nyarc.toml (`reltol=1e-4`, gear, `chgtol=1e-15`,
`xtrtol=7`, a 2 ns maximum step) are not a speed lever. On the span bench at
typical (commit 9a264e7, CPU from the operating system) `reltol=2e-5` moved
the span by 0.23 codes for 1.6 times the CPU and `chgtol=1e-16` by 0.14 codes
for 1.6 times, so the figure has converged. `reltol=1e-3` ran in 58% of the
CPU but lost lock at -40 mV, and the default `chgtol` stopped at +40 mV and
lost lock at -40 mV: an injection-locked loop reads the integration's charge
error as detuning. With `xtrtol=7` in place of its default of 1, one whole
conversion at typical and 0 V moved its exact phase ratio by 0.05 code.
CPU is therefore saved by fewer events and fewer sequential stages an event,
and by shorter runs. Core runs last six of their corner's longest REF period
(3.36 us at typ, 3.96 us at slow_cold, 2.82 us at fast_hot), four to settle
from the computed lock point and two to measure, and they check that REF
fitted those periods. Cut to that length, the span, trimmed, edge and rail runs
of CI of commit 556d925 (three measured periods) moved by at most 0.15 code
and changed no lock decision, and the span bench at typical gave 1780.57 codes
against 1780.49 (`signoff sim`, 440 s of CPU against 481). The acquisition
runs stop after as many REF periods at every corner as their 14 us give at
slow_cold (11.9 us at typ, 10.0 us at fast_hot). The usable bench's check of A,
which a single run never settled, takes its run of twice the length at once.
Runs are folded into one transient only where the lock settles fast enough
after the step (doc/failures/bench-folding.rst): the untrimmed and 16-step
codes share a run, while a full-scale input step needs far more than four
periods and a rail step throws REF out of its period.

### CI time

CI of commit 57ff788 (`bash .ci/run` in a fresh clone, empty HOME, 8 cores,
`signoff run -j 8`) passed with SIGNOFF OPEN (spec 37 of 44 items, every
failure on signoff/pending; pytest 77 passed) in 123.4 minutes of wall time and
938.6 CPU-minutes, 3.4 minutes over CI's 120. Its whole-circuit benches took
868.0 CPU-minutes: convert 333.6 (44.4 s a simulated us, longest run 43.5
minutes), offset 213.2, trim 73.3, startup 69.8, acquire 61.8, supply 59.8,
usable 31.7, span 16.0 and current 8.8. One run reran at 1 ns (the untrimmed
run of offset slow_cold sample 4, stopped at 5.98 us). The startup runs, about
23 to 26 minutes each and started after the specification's earlier rows,
ended last. The later commit that moves the usable bench's row ahead of the
block benches was not run through CI. The tables after this one are of
earlier CIs.

| Bench | Runs | Simulated µs | CPU-minutes | CPU s a simulated µs | Share of CI's CPU | Longest run, wall minutes | reruns |
|---|---|---|---|---|---|---|---|
| convert | 9 | 451 | 333.6 | 44.4 | 36% | 43.5 | 0 |
| offset | 18 | 259 | 213.2 | 49.3 | 23% | 17.1 | 1 |
| trim | 12 | 87 | 73.3 | 50.3 | 8% | 6.4 | 0 |
| startup | 3 | 138 | 69.8 | 30.3 | 7% | 25.8 | 0 |
| acquire | 6 | 72 | 61.8 | 51.7 | 7% | 11.5 | 0 |
| supply | 3 | 73 | 59.8 | 49.4 | 6% | 21.1 | 0 |
| usable | 3 | 38 | 31.7 | 49.8 | 3% | 13.9 | 0 |
| span | 3 | 20 | 16.0 | 47.4 | 2% | 6.0 | 0 |
| current | 1 | 11 | 8.8 | 48.0 | 1% | 8.9 | 0 |

`bash .ci/run` in a fresh clone of commit a1b9784, with an empty HOME, on
8 cores with one ngspice a core (`signoff run -j 8`), took 74.3 minutes of
wall time and 559.6 CPU-minutes (user and system time of every process under
it, from the operating system, as CI prints at its end). The figures of each
whole-circuit bench are the CPU that its runs printed; the rest is the
difference.

| Bench | Runs | Simulated µs | CPU-minutes | CPU s a simulated µs | Share of CI's CPU | Longest run, wall minutes | reruns |
|---|---|---|---|---|---|---|---|
| convert | 9 | 455 | 165.0 | 21.8 | 29% | 22.5 | 1 |
| offset | 18 | 302 | 153.4 | 30.5 | 27% | 12.0 | 2 |
| trim | 12 | 101 | 51.6 | 30.7 | 9% | 4.7 | 0 |
| supply | 3 | 84 | 42.3 | 30.0 | 8% | 15.0 | 0 |
| startup | 3 | 138 | 35.7 | 15.5 | 6% | 12.7 | 0 |
| acquire | 6 | 84 | 34.8 | 24.8 | 6% | 6.6 | 0 |
| usable | 3 | 56 | 26.7 | 28.6 | 5% | 10.7 | 0 |
| span | 3 | 25 | 12.2 | 29.1 | 2% | 4.9 | 1 |
| current | 1 | 11 | 5.5 | 30.2 | 1% | 5.5 | 0 |
| 12 block benches (plain decks, which print no CPU), the build and pytest | 87 | | 32.3 | | 6% | 1.1 | |

signoff started the conversions first, then span, the offset samples, the
trim samples, acquire, supply and current, then the block benches, startup and
usable. The longest chain was a conversion (22.5 minutes of wall), and every
bench's `minutes` in signoff/nyarc.toml is at least 1.5 times its longest run
above. Besides the slow_cold conversion at -40 mV and the slow_cold span run,
two slow_cold offset samples stopped once (in their trimmed and untrimmed
runs) and ran through on their 1 ns rerun (signoff/pending,
`newton_runaway`). The core runs cost about 30 s a microsecond against about
22 s for the conversions; in that CI the core runs still loaded the macro's
pins with kit buffers and tie cells, about 15% of a core run's CPU
(doc/failures/ci-time.rst).

On the machine of CI of commit 628a3a9 (8 cores, about half the work a
CPU-second) the same CI took 163.1 minutes of wall time and 1224.6
CPU-minutes, over CI's 120 minutes. CI of commit 556d925, whose core runs
load the macro's pins as the logic does, took 166.6 minutes and 1263.8
CPU-minutes there: its nine conversions, the same decks, took 434 CPU-minutes
against 394, so the machine ran about 10% slower that time, and seven runs
needed their 1 ns rerun against four (signoff/pending, `ci_time` and
`newton_runaway`; doc/failures/ci-time.rst, which also lists the simulator
settings tried). Its whole-circuit benches, from the CPU that each run printed
(longest run: the first to the last file of its folder):

| Bench | Runs | Simulated µs | CPU-minutes | CPU s a simulated µs | Share of CI's CPU | Longest run, wall minutes | reruns |
|---|---|---|---|---|---|---|---|
| convert | 9 | 455 | 434.2 | 57.3 | 34% | 60.9 | 1 |
| offset | 18 | 305 | 323.6 | 63.7 | 26% | 25.6 | 2 |
| trim | 12 | 108 | 112.8 | 62.7 | 9% | 18.1 | 1 |
| acquire | 6 | 84 | 79.6 | 56.9 | 6% | 14.7 | 0 |
| supply | 3 | 87 | 77.7 | 53.7 | 6% | 28.7 | 1 |
| startup | 3 | 138 | 76.6 | 33.3 | 6% | 27.4 | 0 |
| usable | 3 | 59 | 53.4 | 54.5 | 4% | 20.2 | 1 |
| span | 3 | 26 | 27.4 | 63.0 | 2% | 12.0 | 1 |
| current | 1 | 11 | 9.5 | 51.9 | 1% | 9.6 | 0 |
| block benches, the build and pytest | | | 68.9 | | 5% | | |

The 75-minute aim is met on the first machine; the project's aim of 30
minutes is not reached. On a machine with 2 cores, CI's 120 minutes hold about 240
CPU-minutes, about 220 after the build and pytest; this CI needs 560, about
2.5 times that, and no sample, corner or row can be dropped. The lever left
is the cost of each event in the circuit: a REF period costs about 1,400 time
points and each comparator trip or one-shot event about 130 of them at about
3.4 Newton iterations, and the conversions and mismatch samples are 80% of
the CPU. Cutting the points an event by a factor of about 2.5 (fewer
sequential gate flips at each trip, and trips crossed in steps that
converge) would close the rest; this is an estimate from the counts above,
not a run.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, hand-written SPICE subcircuits |
| rtl/ | conversion logic and its cosimulation wrapper |
| design/ | gm/ID tables and the sizing scripts of each block |
| benches/ | ngspice benches and their measurement scripts |
| signoff/ | sign-off configuration, the locked limits' copy and the open items |
| tests/ | pytest suite, planted faults and test cases |
| tools/ | the CPU report that CI prints |
| doc/ | design review, block notes and design failures |

## References

- E. Chabchoub, "New integrated architectures of sensors interfaces in SOI technology for very high temperature applications", doctoral thesis, section 3.2 (the relaxation injection-locked oscillator, its locking range and phase shift) and section 2.2 (the sensor interface built from injection-locked oscillators).
- C. Zhang and K. A. A. Makinwa, "Interface Electronics for a CMOS Electrothermal Frequency-Locked-Loop", section II (the frequency-locked loop that holds a phase shift constant).
