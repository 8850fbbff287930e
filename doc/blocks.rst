Blocks and ports
================

NYARC is built from the leaf blocks below, one subcircuit a file under
``analog/``. The parent joins the loop-break pairs (``lo`` to ``vbp`` in the
bias, ``l?_o`` to ``l?_i`` in the transconductor), so that a stability bench can
open a loop at a port instead of inside a block.

Bias currents are distributed as gate voltages. A current source is built from
the unit finger ``sg13_hv_pmos w=4u l=4u`` with its gate on ``vbp`` and its
source on ``vdda``, which carries I_R/5 = 0.8 uA, and is cascoded by the finger
``sg13_hv_pmos w=4u l=1u`` with its gate on ``vbpc``. A copy of n units is one
instance of n fingers (``w`` is n times the finger width, ``ng=n``), with a
cascode of n fingers. Copies that must mismatch independently, such as A's
against B's or REF's against both, are separate instances.

Analog rail ``vdda`` is 3.3 V (3.0 to 3.6 V), core rail ``vdd`` is 1.2 V (1.08 to
1.32 V) and ``vss`` is ground. Logic-level ports are on ``vdd`` unless the table
says otherwise.

nyarc_bias (bias.spice)
-----------------------

========= ===== ============================================================
Port      Dir   Function
========= ===== ============================================================
vdda      sup   3.3 V rail
vdd       sup   1.2 V rail (sensed by the vdd-good detector only)
vss       sup   ground
vref      in    0.5 V reference, forced across R_B = 125 kOhm
lo        out   op-amp output, joined to ``vbp`` by the parent
vbp       in    gate line of every PMOS unit current source
vbpc      out   gate line of every PMOS cascode
vt        out   comparator threshold V_T = 1.0 V (4 uA in R_T = 250 kOhm)
vddok     out   high (at ``vdda``) while ``vdd`` is above about 0.9 V
========= ===== ============================================================

nyarc_gm (gm.spice)
-------------------

========== ===== ===========================================================
Port       Dir   Function
========== ===== ===========================================================
vdda, vss  sup   rails
inp, inn   in    bridge outputs, 0.6 V +-50 mV common mode, +-40 mV
vbp, vbpc  in    bias lines
vddok      in    low diverts ``ia``, ``ib`` and ``ir`` to ``vss``
la_o, la_i loop  A half's local loop, joined by the parent
lb_o, lb_i loop  B half's local loop
lr_o, lr_i loop  replica half's local loop
ia, ib     out   charge currents of A and B: 0.85 I_R +- G (inp - inn), G = 10 uS
ir         out   REF's charge current I_R = 4.0 uA, through the replica half
tsa, tsb   in    fixed-voltage source nodes of A's and B's output cascodes,
                 where the trim sinks its current
========== ===== ===========================================================

nyarc_osc (osc.spice)
---------------------

============== ===== =======================================================
Port           Dir   Function
============== ===== =======================================================
vdda, vdd, vss sup   rails
vbp, vbpc      in    bias lines (comparator tails)
vt             in    threshold
en             in    low holds both capacitors discharged and ``out`` low
ich            in    charge current, steered to ``c1`` or ``c2``
c1, c2         io    the two timing capacitors (3 C_u each, in the array)
dth0, dth1     in    dither bits; high connects the dither units of C1 and C2
dc1_0, dc1_1   io    bottom plates of C1's dither units (about 2 fF and 4 fF)
dc2_0, dc2_1   io    bottom plates of C2's dither units
out            out   rises at C1's crossing, falls at C2's crossing
============== ===== =======================================================

A and B use the same subcircuit with ``dth0``, ``dth1`` and the ``dc`` nodes
tied to ``vss``.

nyarc_oneshot (oneshot.spice)
-----------------------------

============== ===== =======================================================
Port           Dir   Function
============== ===== =======================================================
vdda, vdd, vss sup   rails
vbp, vbpc      in    bias lines
vt             in    threshold
en             in    low holds both channels idle
vddok          in    low keeps I_P away from the oscillators
ref            in    REF's ``out``; channel A fires on its rise, B on its fall
cua, cub       io    the channels' timing units (C_u each, in the array)
inja, injb     out   I_P = 1.8 I_R into A's and B's C1 for t_p = C_u V_T / I_R
============== ===== =======================================================

nyarc_trim (trim.spice)
-----------------------

=================== ===== ==================================================
Port                Dir   Function
=================== ===== ==================================================
vdda, vdd, vss      sup   rails
vbp, vbpc           in    bias lines
trim6               in    sign: 1 trims B, 0 trims A
trim5 ... trim0     in    magnitude, LSB 9.5 nA
tsa, tsb            out   current sunk from A's or B's cascode source
=================== ===== ==================================================

nyarc_phase (phase.spice)
-------------------------

======== ===== ==============================================================
Port     Dir   Function
======== ===== ==============================================================
vdd, vss sup   rails
en       in    low clears ``phase``
a, b     in    ``out_a`` and ``out_b``
phase    out   set on A's rise, cleared on B's rise
======== ===== ==============================================================

nyarc_caparray (caparray.spice)
-------------------------------

All units are ``cap_cmim`` with the top plate on the named node and the bottom
plate on ``vss``, apart from the dither units, whose bottom plates are switched.

========================== ==================================================
Port                       Units
========================== ==================================================
vss                        bottom plates, dummies
c1r, c2r, c1a, c2a, c1b,   3 C_u each, C_u = 0.33 pF
c2b
cua, cub                   1 C_u each (one-shot channels)
dc1_0, dc1_1, dc2_0, dc2_1 dither units of REF (about 2 fF and 4 fF), top
                           plates on ``c1r`` or ``c2r``
========================== ==================================================

Levels above
------------

``nyarc_core`` (core.spice) holds REF, A, B and the array. ``nyarc_analog``
(nyarc.spice) is the analog top, with the pins ``vdda vdd vss inp inn vref
trim6 trim5 trim4 trim3 trim2 trim1 trim0 en dth0 dth1 ref phase out_a out_b``.
The logic ``nyarc_ctrl`` (rtl/nyarc_ctrl.sv) drives ``en`` and ``dither[1:0]``
and reads ``ref``, ``phase``, ``out_a`` and ``out_b``.
