device voltages at the largest supply, both modes, full-scale inputs, 1 ps steps
.include cells/peptrack.spice
.param period=6.25n speed=1
.param sine=1
.param tone={31/64/period}

* side p: a full-scale sine near nyquist, or 0.85 V; side n: 0.35 V, or 0.9 V
vdd vdd 0 {vdd}
vsp source_p 0 sin({0.6+0.25*(1-sine)} {0.25*sine} {tone})
vsn source_n 0 {0.35+0.55*(1-sine)}
.include benches/fixture.spice

.control
save all
tran 0.1n 25n 0 1p
set filetype=binary
write stress_fast_sine.raw all
let m4_vds = v(xdut.xp.gate) - v(xdut.xp.xboot.mid)
meas tran m4_vds_max_v max m4_vds
meas tran middle_min_v min v(xdut.xp.xboot.mid)

alterparam sine=0
reset
tran 0.1n 25n 0 1p
write stress_fast_dc.raw all

alterparam period=25n
alterparam speed=0
alterparam sine=1
reset
tran 0.1n 50n 0 1p
write stress_fine_sine.raw all

alterparam sine=0
reset
tran 0.1n 50n 0 1p
write stress_fine_dc.raw all
.endc
.end
