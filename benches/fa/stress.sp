buffered cell's device voltages at the largest supply, outputs driven to 0.93 V, fine steps across the edges
.include cells/peptrack_fa.spice
.param period=6.25n speed=1
.param sine=0
.param tone={31/64/period}
.param settle=200n

* side p: 0.93 V, or a full-scale sine near nyquist; side n the mirror, so outp reaches 0.93 V at 1.32 V
vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin({0.93-0.33*sine} {0.25*sine} {tone})
vsn source_n 0 sin({0.27+0.33*sine} {-0.25*sine} {tone})
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

* step control: a large charge that swings at the forcer's period holds the time step near
* 2 ps in a window around each clock edge after the start-up; elsewhere the step follows
* the tolerance alone
.func smoother(s) { s <= 0 ? 0 : (s >= 1 ? 1 : s*s*s*(10 - 15*s + 6*s*s)) }
.func phase(t, span) { t - floor(t/span)*span }
.param forcer=35p lead=100p window=1.3n ramp=50p
benvelope envelope 0 v = smoother((time - settle)/ramp)*smoother(phase(time + lead, period/2)/ramp)*smoother((window - phase(time + lead, period/2))/ramp)
bforcer forcer 0 v = v(envelope)*sin(2*pi*time/forcer)
cforcer forcer 0 1u

.tran 0.1n {settle+4*period} uic

.control
save all
set filetype=binary
run
write stress_fast_dc.raw all

alterparam sine=1
reset
run
write stress_fast_sine.raw all

alterparam sine=0
alterparam period=25n
alterparam speed=0
reset
run
write stress_fine_dc.raw all
.endc
.end
