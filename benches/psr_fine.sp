ripple on vdd against the held value, fine mode, positive then negative full-scale dc input
.include cells/peptrack.spice
.param period=25n speed=0

* 20 mV, 10 MHz on the ramped supply
vsupply supply 0 pwl(0 0 1n {vdd})
vripple vdd supply sin(0 0.02 10meg)

* 6 cycles of each polarity, the inputs swapped as the 6th hold ends
.param swap={6*period}
vsp source_p 0 pwl(0 0.85 {swap} 0.85 {swap+0.1n} 0.35)
vsn source_n 0 pwl(0 0.35 {swap} 0.35 {swap+0.1n} 0.85)
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {12*period} uic

.control
run
set filetype=binary
write psr_fine.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
