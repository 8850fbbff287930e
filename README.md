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
| code[12:0], valid, busy, error | out | result, held from valid until the next result; error marks a conversion without lock |

## Getting started

You need the tools of this machine kind (ngspice 45 with the IHP SG13G2 kit
under `$PDK_ROOT`, Verilator, Icarus Verilog, Yosys, OpenSTA, Python 3 with
numpy and pytest) and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that every failure is on the list of open items in `signoff/pending`.

Convert -40, 0 and +40 mV at the typical corner with the default circuit
(each conversion is about 50 us of whole-circuit transient, which takes well
over an hour of CPU today and stops in ngspice before the end, see the
results below):

    make demo

Run the tests, which build everything from source, run pytest, then
`signoff run` on each configuration in `signoff/`, and print the open items:

    make check

## Results

All figures below come from the schematic (no layout is drawn yet) and were
made on the netlists of commit cdfa5b8 (the phase latch's on those of commit
4068bb6) by `signoff sim signoff/nyarc.toml BENCH --corner C`, one run a
bench and corner. The CPU time is that of the
whole `signoff sim` call.

| Row or figure | Bench | typ | slow_cold | fast_hot | Limit | CPU (s, typ) |
|---|---|---|---|---|---|---|
| opamp_stability (phase margin) | loop | 69.4° | 69.1° | 70.3° | at least 60° | 6 |
| op-amp DC gain, unity gain | loop | 94.0 dB, 446 kHz | 95.3 dB, 507 kHz | 91.6 dB, 364 kHz | | |
| transconductor_stability (worst of three loops) | gmloop | 68.8° | 69.3° | 68.6° | at least 60° | 12 |
| transconductor loop gain (least) | gmloop | 63.8 dB | 67.6 dB | 57.4 dB | at least 55 dB | |
| G, and G R_B (ideal 1.25) | gmdc | 9.96 µS, 1.2479 | 9.14 µS, 1.2473 | 10.84 µS, 1.2471 | | 8 |
| k_0 = I_A/I_R (ideal 0.85), I_R | gmdc | 0.8522, 3.98 µA | 0.8528, 3.65 µA | 0.8515, 4.33 µA | | |
| trim step, full scale over step | trimdac | 9.47 nA, 62.94 | 8.50 nA, 62.91 | 10.45 nA, 62.90 | 62.5 to 63.5 | 10 |
| comparator t_d at 4 mV/ns (stretch) | comparator | 5.37 ns | 7.37 ns | 3.83 ns | at most 7 ns | 21 |
| REF period, in clocks | osc | 514.3 ns, 131.67 | 568.1 ns, 145.43 | 458.6 ns, 117.40 | | 10 |
| dither steps dth0, dth1, in clocks | osc | 0.235, 0.464 | 0.267, 0.524 | 0.130, 0.863 | about 1/4 and 1/2 | |
| one-shot t_p, charge share 0.6 V against 1.0 V | oneshot | 80.9 ns, 0.119% | 88.7 ns, 0.192% | 74.1 ns, 0.109% | share at most 0.2% (stretch) | 14 |
| phase latch error, either edge first | phase | 0.17 ns | 0.28 ns | 0.14 ns | at most 0.5 ns | 3 |
| code_noise (stretch), from .noise of I_A - I_B over the window | noise | 0.61 LSB | 0.51 LSB | 0.75 LSB | at most 1 LSB | 5 |
| logic current, synthesised netlist, one conversion | make power | 79.9 µA | | | share of 40 µA | |

The whole-circuit benches (convert, span, offset, trim, acquire, supply,
current, startup) exist, but ngspice stops every transient of the whole circuit
with "timestep too small" (see doc/failures/whole-circuit-timestep.rst). The
conversion deck runs longest. Run outside CI at typical on the netlists of
commit cdfa5b8, its zero-input run stopped at 9.8 us, after REF, A and B had
locked: the exact phase ratio of each REF period settled within 7 periods of
`en` and then stayed between 4090 and 4104 codes (dither on) against the
ideal 4096. Its -40 mV run stopped at 22.8 us with `phase` stuck at 6 codes,
which found the fault of the first phase latch (doc/failures/phase-b-first.rst,
mended since). Its +40 mV run completed after about 100 minutes of CPU:
the logic gave code 4954 with `error` low, against the ideal 4981 (a code
error of 27 codes, where conversion_typical allows 89), and the exact phase
ratio over the logic's window was 4951.5, so counting with dither added 2.5
codes. REF's period was 517.8 ns (132.57 clocks). That one run is no sign-off
figure, so the rows conversion_typical,
conversion_corners, span_*, offset_trimmed, trim_range, acquisition,
supply_sensitivity, supply_current and startup have no figure yet and stand in
signoff/pending. The model, the logic's bench, reset test and flow, and the
drawn core are not built yet.

The code noise is an estimate from .noise of the transconductor and bias (the
difference of A's and B's charge currents, averaged over the 64-period
window), not from a transient. The kit's rppd was checked to make thermal
noise in .noise before this figure was trusted.

The whole of CI (`bash .ci/run` in a fresh clone of commit 2c2cba9, with an
empty HOME, on 8 cores) took 644 s of wall time, of which `signoff run` took
about 9.5 minutes and the build and pytest the rest; two unrelated
simulations ran on the machine at the same time. Each whole-circuit run is
cut at 3 minutes (convert 9 runs, span 3, acquire 6, current 1, startup 3),
and the offset, trim and supply samples stop on ngspice's error within their
first run, so together they take about 70 CPU-minutes. The block benches take
the CPU times in the table.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, hand-written SPICE subcircuits |
| rtl/ | conversion logic and its cosimulation wrapper |
| design/ | gm/ID tables and the sizing scripts of each block |
| benches/ | ngspice benches and their measurement scripts |
| signoff/ | sign-off configuration, the locked limits' copy and the open items |
| tests/ | pytest suite, planted faults and test cases |
| doc/ | datasheet, design review, block notes and design failures |

## References

- E. Chabchoub, "New integrated architectures of sensors interfaces in SOI technology for very high temperature applications", doctoral thesis, section 3.2 (the relaxation injection-locked oscillator, its locking range and phase shift) and section 2.2 (the sensor interface built from injection-locked oscillators).
- C. Zhang and K. A. A. Makinwa, "Interface Electronics for a CMOS Electrothermal Frequency-Locked-Loop", section II (the frequency-locked loop that holds a phase shift constant).
