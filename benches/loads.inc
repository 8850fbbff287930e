* Logic inputs as loads

* the logic's inputs load ref, phase, out_a and out_b
xlref lref ref vddb 0 sg13g2_buf_1
xlphase lphase phase vddb 0 sg13g2_buf_1
xla la out_a vddb 0 sg13g2_buf_1
xlb lb out_b vddb 0 sg13g2_buf_1
