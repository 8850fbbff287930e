Oscillator comparator idle side has no defined level
====================================================

While a capacitor ramps below V_T, the comparator's pair steers the whole tail
into ``d0``. The ``d1`` diode, its mirror and the ``up`` diode on ``vdd`` then
carry no current, so their voltages drift for the whole half period. In the
whole circuit ngspice stopped with 'timestep too small' at REF's comparator
crossings, first at 1.82 us of a 5 us run.

Equal bleeds of a sixteenth of a unit (w=0.5u l=8u on ``vbp``) now feed both
diodes, so neither side idles at zero current and the trip point stays at equal
pair currents. The same run then reached 3.54 us before it stopped at a
crossing, so this is not the whole cause. At typ the delay at 4 mV/ns falls from
5.47 ns to 5.37 ns and its spread over the ramp slopes from 0.83 ns to 0.79 ns.
The one-shot's timing comparator has the same idle side and no bleed yet.
