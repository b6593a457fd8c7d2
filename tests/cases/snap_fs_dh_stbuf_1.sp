* hysteresis of dh_stbuf_1, A to X, as dehyst/sim/hysteresis.py wrote it before sweeps took 1000 iterations a point; refused at fs, 1.08 V, -40 C
.include corner.spice
.include dh_stbuf_1.spice
vsupply vdd 0 1.08
vin in 0 0
xcell in out_X vdd 0 dh_stbuf_1
.control
dc vin 0 1.08 0.001
wrdata up.txt v(out_X)
dc vin 1.08 0 -0.001
wrdata down.txt v(out_X)
quit
.endc
.end
