sfdr in fine mode, 19.0625 MHz at 40 MS/s
.include cells/peptrack.spice
.param period=25n speed=0
.param tone={61/128/period}

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd) i(vdd)
.tran 0.5n {132*period} uic

.control
run
set filetype=binary
write sfdr_fine.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
let supply_power = -i(vdd)*v(vdd)*1e6
meas tran power_uw avg supply_power from=100n
.endc
.end
