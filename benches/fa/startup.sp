buffered cell from power-up, both modes, full-scale tones, 1.5 us records
.include cells/peptrack_fa.spice
.param period=6.25n speed=1
.param tone={(61-4*speed)/128/period}

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

.save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd) i(vdd)

.control
set filetype=binary

* fast mode: the last 128 samples give its SFDR and power
tran 0.5n 1.5u uic
write startup_fast.raw v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd)
let supply_power = -i(vdd)*v(vdd)*1e6
meas tran power_uw avg supply_power from=700n to=1.5u

alterparam period=25n
alterparam speed=0
reset
tran 0.5n 1.5u uic
write startup_fine.raw v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd)
.endc
.end
