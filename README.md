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
                        [one-shot] ◄── ref ───────────┘   inja, injb │ [phase] ─ phase ─┐
                            └──── I_P pulses into A's and B's C1     │                  │
  clk, rst_n, start ──► [nyarc_ctrl: wait, count, divide] ◄──────────┴──────────────────┘
                            └─► en, dither[1:0], code[12:0], valid, busy, error
```

## Pins

| Pin | Dir | Description |
|---|---|---|
| vdda, vdd, vss | supply | 3.3 V analog rail, 1.2 V core rail, ground; either rail may come up first |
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

Every figure comes from the schematic; no layout is drawn yet. Block rows and
the whole-circuit rows that CI runs to the end are from CI (`bash .ci/run` in
a fresh clone of commit 4213f1e, read from `build/signoff/nyarc/spec/values.csv`).
The conversions and the mismatch rows were run outside CI (`make records`),
as they come to many CPU-hours.

### Blocks

| Row or figure | Bench | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| opamp_stability (phase margin) | loop | 62.7° | 61.8° | 64.4° | at least 60° |
| transconductor_stability, loop gain (least of three loops) | gmloop | 68.8°, 63.8 dB | 69.3°, 67.6 dB | 68.7°, 57.4 dB | at least 60°, at least 55 dB |
| G R_B (ideal 1.25), k_0 (ideal 0.85) | gmdc | 1.2479, 0.8522 | 1.247, 0.8528 | 1.247, 0.8515 | ±1% |
| trim DAC full scale over its 16-step step | trimdac | 62.94 | 62.91 | 62.90 | 62.5 to 63.5 |
| REF period, in clocks | osc | 508.6 ns, 130.2 | 610.2 ns, 156.2 | 427.1 ns, 109.3 | window of 6,144 to 10,240 clocks |
| dither steps dth0, dth1, in clocks (stretch) | osc | 0.203, 0.448 | 0.252, 0.543 | 0.162, 0.358 | 0.15 to 0.35, 0.35 to 0.65 |
| comparator t_d at 4 mV/ns (stretch) | comparator | 7.21 ns | 10.93 ns | 5.36 ns | at most 7 ns |
| comparator trip-point sigma, 30 samples | cmpmismatch | 1.15 mV | | | at most 2 mV |
| REF latch's narrowest set or reset pulse | osc | 3.37 ns | 4.67 ns | 3.13 ns | at least 1 ns |
| one-shot t_p, k_P,eff over the lag window | oneshot | 86.3 ns, 1.812 | 102.9 ns, 1.816 | 72.0 ns, 1.810 | k_P,eff 1.773 to 1.827 |
| one-shot kick on vbp, vbpc, vt | oneshot | 0.13, 9.2, 0.15 mV | 0.12, 8.5, 0.12 mV | 0.14, 9.9, 0.17 mV | vbp at most 1 mV |
| one-shot charge share, 0.6 V against 1.0 V (stretch) | oneshot | 0.021% | 0.018% | 0.029% | at most 0.2% |
| one-shot narrowest asynchronous pulse | oneshot | 1.83 ns | 2.79 ns | 1.56 ns | at least 1 ns |
| phase latch error, narrowest pulse | phase | 0.041, 1.31 ns | 0.067, 1.55 ns | 0.032, 1.63 ns | at most 0.5 ns, at least 1 ns |
| bias ramp: unit-current peak over settled, lv peak | biasramp | 1.98, 0.56 V | 1.00, 0.57 V | 1.69, 0.53 V | at most 2.5, at most 1.32 V |
| vddok trip on vdda with vdd up | biastrip | 2.53 V | 2.77 V | 2.15 V | 2.0 to 2.9 V |
| code_noise (stretch), from .noise | noise | 0.61 LSB | 0.51 LSB | 0.75 LSB | at most 1 LSB |
| logic current, synthesised netlist, one conversion | make power | 53.5 µA | | | share of 40 µA |

The code noise is an estimate from .noise of the transconductor and bias (the
difference of A's and B's charge currents, averaged over the 64-period
window), not from a transient.

### Whole circuit

| Row | Bench | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| span_typical, span_least, span_most | span | 1786.0 codes | 1775.8 codes | 1785.3 codes | 1593 to 1947 codes |
| span_locked (project row: locked, lag drift at most 0.05 ns a period) | span | 1 | 1 | 1 | at least 1 |
| gain_low_ratio, gain_high_ratio | goals | 0.9943, 1.0000 (least and greatest span over typical) | | | 0.97 to 1.03 |
| acquisition at -40, +40 mV | acquire | 8, 7 periods | 8, 7 periods | 8, 7 periods | at most 30 |
| supply_current (transistors 70.1, logic 53.5) | current | 123.6 µA | | | at most 125 µA |
| startup, the later of vdda first and vdd first | startup | 5.65 µs | 8.21 µs | 5.32 µs | at most 10 µs |

The span bench starts REF, A and B at their computed lock point, lets them
settle for 4 REF periods and measures the exact phase ratio over the next 3
(4.55 us a run, seven of the longest REF periods). `span_locked`, a project
row, holds both runs to one rise of A and B in every measured period and a lag
drift of at most 0.05 ns a period. One slow_cold span run once stopped at the
2 ns step and ran through when rerun at 1 ns (`reruns = 1`). The acquisition counts REF periods from `en` until the
per-period phase code stays within 1 code, with dither held off; its 14 us
run can show a lock within about 17 periods at slow_cold. The startup bench
runs 14 us past the last rail. The comparator wells on `vdda` keep the kicks
on `vt` under 5 mV (doc/failures/vt-kicks.rst), and the slew aid's bleed
removed a slow tail of the bias after a `vdda` ramp
(doc/failures/bias-slew-aid-tail.rst).

The conversions were run outside CI by `signoff sim signoff/nyarc.toml demo
--corner CORNER --at vin=-0.04,0,0.04` (the `demo` bench is the conversion
without CI's time limit; `make records` runs it at every corner), on this
commit's netlists: eight as the plain deck `benches/convert.sp`, side by side
on 8 cores, and slow_cold's 0 and +40 mV later through `benches/whole.py`,
beside the mismatch records. The slow_cold run at +40 mV stopped at 47.2 us
with "timestep too small" as a plain deck; through `benches/whole.py` it met
the same stop at the 2 ns step and ran through on its rerun with a 1 ns
maximum step (`reruns = 1`, doc/failures/whole-circuit-timestep.rst). The +60 mV run is older: it ran on
the netlists of commit 3abc0b6, whose bias still had two V_T decoupling units
and whose comparator wells sat on the tail, and its code was read from the
printed bits.

| Corner | vin | Code | Ideal | Code error | Exact phase ratio over the window | `error` | CPU |
|---|---|---|---|---|---|---|---|
| typ | -40 mV | 3201 | 3211.0 | 10.0 | 3200.76 | low | 2934 s for 49.2 us |
| typ | 0 | 4090 | 4096.0 | 6.0 | 4093.60 | low | 2772 s for 49.2 us |
| typ | +40 mV | 4987 | 4981.0 | 6.0 | 4986.42 | low | 2994 s for 49.2 us |
| slow_cold | -40 mV | 3208 | 3211.0 | 3.0 | 3204.83 | low | 3183 s for 59.0 us |
| slow_cold | 0 | 4090 | 4096.0 | 6.0 | 4092.39 | low | 3668 s for 59.0 us |
| slow_cold | +40 mV | 4976 | 4981.0 | 5.0 | 4980.30 | low | 2220 s to the stop at 47.2 us, then 4019 s for 59.0 us at a 1 ns step |
| fast_hot | -40 mV | 3206 | 3211.0 | 5.0 | 3201.56 | low | 2917 s for 41.4 us |
| fast_hot | 0 | 4096 | 4096.0 | 0.0 | 4094.02 | low | 2688 s for 41.4 us |
| fast_hot | +40 mV | 4986 | 4981.0 | 5.0 | 4986.62 | low | 2876 s for 41.4 us |
| typ (commit 3abc0b6) | +60 mV | 5644 | 5423.5 | | 5646.12 | low | 4335 s for 47.8 us |

conversion_typical allows 89 codes and conversion_corners 177; the largest
error is 10 codes. REF's period was 509.6 ns at typical (130.45 clocks,
`dither_residue` 28.5 to 29.2 of 64), 611.6 ns at slow_cold and 427.6 ns at
fast_hot. Counting adds 0.2 to 4.4 codes against the exact ratio (case D1 of
doc/design_review.rst). The +60 mV run stayed locked on its older netlists.
On this commit's netlists A first slips between +57.5 and +58.75 mV at
typical, and a conversion at +62 mV set `error` with code 8191
(doc/overrange.rst).

### Simulator settings and CPU

The analog macro is 334 MOS: bias 40, transconductor 46, trim 19, one-shot 60,
REF, A and B 43 each with REF's 16 dither switches in the array, phase latch
24. The logic's bridges sample the macro's outputs directly, each loaded by
2 fF, and drive `en` and the dither bits through 1 kOhm. CPU follows the count
of MOS evaluations (about 8 us a device and Newton iteration), not the count
of unknowns. A REF period costs about 1,400 accepted time points and 27% more
rejected ones, at about 3.4 Newton iterations a point, and each comparator
trip or one-shot event about 130 of them.

Every whole-circuit bench takes its CPU from the operating system (user and
system time of each ngspice child, `resource.getrusage`) and prints `cpu_s`,
`simulated_us` and `cpu_s_per_us`. ngspice's own "Total analysis time" is the
wall time of its process and says nothing about CPU once runs share cores.
With one ngspice a core a core run costs 22 to 27 s of CPU a simulated
microsecond and a conversion 20 to 22 s (the CI table below); with 16 runs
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
and by shorter runs: core runs last seven of their corner's longest REF period
(3.92 us at typ, 4.55 us at slow_cold, 3.29 us at fast_hot), four to settle
from the computed lock point and three to measure, and they check that REF
fitted those periods. Runs are folded into one transient only where the lock
settles fast enough after the step (doc/failures/bench-folding.rst): the
untrimmed and 16-step codes share a run, while a full-scale input step needs
far more than four periods and a rail step throws REF out of its period.

### CI time

`bash .ci/run` in a fresh clone of commit 4213f1e, with an empty HOME, on 8
cores, took 2,340 s of wall time, almost all of it in `signoff run -j 16`.
The CPU a simulated microsecond below is inflated by the load, since up to 16
runs shared the 8 cores.

| Bench | Runs | CPU (min) | Simulated (us) | CPU a simulated us | Share of these four benches' CPU |
|---|---|---|---|---|---|
| acquire | 6 | 121 | 84 | 86 s | 41% |
| startup | 3 | 97 | 222 | 26 s (rails mostly idle) | 33% |
| span | 3 | 55 | 27 | 120 s | 19% |
| current | 1 | 18 | 11 | 99 s | 6% |
| block benches, 12 benches | 64 | not printed by these decks | | | |
| convert, offset, trim, supply | 42 | cut at 1 minute each | | | |

The conversion and the mismatch benches do not fit. Run to the end outside
CI (`make records`, below), the nine conversions took about 500
CPU-minutes and the offset, trim and supply samples about 690 more, beside
the 291 of the four benches above: about 1,480 CPU-minutes against the 960 of
CI's 120 minutes on 8 cores, and a conversion alone (45 to 53 CPU-minutes)
runs longer than the 40 minutes that the plan allows a run. So CI cuts them at
one minute and their rows stand in signoff/pending with the figures from the
records. The 30-minute aim is missed by this CI as well (39 minutes), most of
it in the acquisition and start-up runs.

### Records outside CI

`make records` runs what CI cuts: the whole conversion at every corner (the
`demo` bench) and the mismatch benches with their rows' samples (the
`offset_record`, `trim_record` and `supply_record` benches run the same
scripts as `offset`, `trim` and `supply` without CI's one-minute limit). The
figures below are from those `signoff sim` runs on this commit, side by side
on 8 cores, read from each run's `command.log`.

| Row | typ | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| conversion_typical, conversion_corners (largest code error) | 10 codes | 6 codes | 5 codes | at most 89 (typical), 177 |
| offset_trimmed, 6 samples a corner (largest) | 0.30% | 0.51% | 0.73% | at most 1.5% |
| trim_range, 12 samples: offset over 26 usable steps, mean and 3 sigma | -0.021, -0.627 to 0.585 | | | within -0.75 to 0.75 |
| supply_sensitivity (trimmed zero code over both rails' ranges) | 0.131% | 0.149% | 0.115% | at most 0.5% |

The untrimmed offset's sigma over the 12 trim samples is 56.2 codes (3.5% of
the least span of 1,593 codes), 2.6 times the 1.35% that the plan budgeted
(R8 of doc/design_review.rst); the trim step is 10.38 to 11.07 codes. The
usable trim of 26 steps still holds 3 sigma within 0.63 of its range, so the
row is met, with less margin than the plan had. After the 27 C trim (0 to 5
steps on these samples), A and B stayed locked at the input that pushes the
trimmed oscillator to its window edge on all 18 offset samples
(`edge_locked = 1`). The trimmed offset grows from typical (0.08 to 0.30%) to
fast_hot (0.17 to 0.73%), since the trim is set at 27 C. None of the mismatch
runs needed a rerun.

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
