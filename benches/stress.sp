device voltages at the largest supply, both modes, full-scale inputs, 1 ps steps
.include cells/peptrack_core.spice
.include cells/peptrack_noc.spice
.param period=6.25n speed=1
.param sine=1
.param tone={31/64/period}

* side p: a full-scale sine near nyquist, or 0.85 V; side n: 0.35 V, or 0.9 V
vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin({0.6+0.25*(1-sine)} {0.25*sine} {tone})
vsn source_n 0 {0.35+0.55*(1-sine)}
.include benches/fixture.spice

* the cell's blocks at this level, so that probes reach inside an extracted core
xp vinp outp phi1 phi1_n phi2 spd vdd 0 peptrack_core
xn vinn outn phi1 phi1_n phi2 spd vdd 0 peptrack_core
xclock clk phi1 phi1_n phi2 vdd 0 peptrack_noc

.control
save all
tran 0.1n 25n 0 1p uic
set filetype=binary
write stress_fast_sine.raw all
let m4_vds = v(xp.gate) - v(xp.xboot.mid)
meas tran m4_vds_max_v max m4_vds
meas tran middle_min_v min v(xp.xboot.mid)

alterparam sine=0
reset
tran 0.1n 25n 0 1p uic
write stress_fast_dc.raw all

alterparam period=25n
alterparam speed=0
alterparam sine=1
reset
tran 0.1n 50n 0 1p uic
write stress_fine_sine.raw all

alterparam sine=0
reset
tran 0.1n 50n 0 1p uic
write stress_fine_dc.raw all
.endc
.end
