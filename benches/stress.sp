device voltages at the largest supply, both modes, full-scale inputs, fine steps across the edges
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
xp vinp outp phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xn vinn outn phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xclock clk phi1 phi1_n phi2 vdd 0 peptrack_noc

* step control: a large charge that swings at the forcer's period holds the time step near
* 2 ps in a window around each clock edge, where every peak lies; outside the windows
* the step follows the tolerance alone
.func smoother(s) { s <= 0 ? 0 : (s >= 1 ? 1 : s*s*s*(10 - 15*s + 6*s*s)) }
.func phase(t, span) { t - floor(t/span)*span }
.param forcer=35p lead=100p window=1.3n ramp=50p
benvelope envelope 0 v = smoother(phase(time + lead, period/2)/ramp)*smoother((window - phase(time + lead, period/2))/ramp)
bforcer forcer 0 v = v(envelope)*sin(2*pi*time/forcer)
cforcer forcer 0 1u

.control
save all
tran 0.1n 25n uic
set filetype=binary
write stress_fast_sine.raw all
let m4_vds = v(xp.gate) - v(xp.xboot.mid)
meas tran m4_vds_max_v max m4_vds
meas tran middle_min_v min v(xp.xboot.mid)

alterparam sine=0
reset
tran 0.1n 25n uic
write stress_fast_dc.raw all

alterparam period=25n
alterparam speed=0
alterparam sine=1
reset
tran 0.1n 50n uic
write stress_fine_sine.raw all

alterparam sine=0
reset
tran 0.1n 50n uic
write stress_fine_dc.raw all
.endc
.end
