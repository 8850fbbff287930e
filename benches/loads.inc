* The logic's pins, as the conversion deck's bridges model them (benches/logic.inc)

* each macro output loaded by one logic input pin
xwref ref 0 cparasitic c=2f
xwout_a out_a 0 cparasitic c=2f
xwout_b out_b 0 cparasitic c=2f

* en and the dither bits as the logic's outputs drive them: from the sources sen, sdth0 and sdth1
* that each bench sets, through 1 kohm, into 2 fF. Kit buffers and tie cells here cost about 15% of
* a core run's CPU (28 MOS and 7.5% more Newton iterations in the span run at typ and -40 mV),
* for codes within 0.11 code (doc/failures/ci-time.rst).
ren sen en 1k
rdth0 sdth0 dth0 1k
rdth1 sdth1 dth1 1k
xwen en 0 cparasitic c=2f
xwdth0 dth0 0 cparasitic c=2f
xwdth1 dth1 0 cparasitic c=2f
