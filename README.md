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

Convert -40, 0 and +40 mV at the typical corner with the default circuit:

    make demo

Run the tests, which build everything from source, run pytest, then
`signoff run` on each configuration in `signoff/`, and print the open items:

    make check

## Results

RESULTS_TABLE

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
