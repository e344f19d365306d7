buffered cell, ripple on vdd against the differential output, fine mode, positive full-scale dc input
.include cells/peptrack_fa.spice
.param period=25n speed=0
.param settle=12

* 20 mV, 10 MHz on the ramped supply
vsupply supply 0 pwl(0 0 1n {vdd})
vripple vdd supply sin(0 0.02 10meg)
vsp source_p 0 0.85
vsn source_n 0 0.35
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {(settle+36)*period} uic

.control
run
set filetype=binary
write psr_fine.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
