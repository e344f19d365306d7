buffered cell from power-up, fine mode, full-scale 19.0625 MHz sine
.include cells/peptrack_fa.spice
.param period=25n speed=0
.param tone={61/128/period}
.param settle=12

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

bpower supply_power 0 v = -i(vdd)*v(vdd)*1e6

.save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(xdut.phi1e) v(supply_power)
.tran 0.5n {(settle+128)*period} uic
.meas tran power_uw avg v(supply_power) from={settle*period}

.control
run
set filetype=binary
write track.raw v(clk) v(vinp) v(vinn) v(outp) v(outn) v(xdut.phi1e)
.endc
.end
