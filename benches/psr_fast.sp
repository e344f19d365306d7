ripple on vdd against the held value, fast mode, positive then negative full-scale dc input
.include cells/peptrack.spice
.param period=6.25n speed=1

* 20 mV, 10 MHz on the ramped supply
vsupply supply 0 pwl(0 0 1n {vdd})
vripple vdd supply sin(0 0.02 10meg)

* 20 cycles of the positive input from power-up, the inputs swapped as the 20th hold ends,
* then 18 cycles of the negative input
.param swap={20*period}
vsp source_p 0 pwl(0 0.85 {swap} 0.85 {swap+0.1n} 0.35)
vsn source_n 0 pwl(0 0.35 {swap} 0.35 {swap+0.1n} 0.85)
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {38*period} uic

.control
run
set filetype=binary
write psr_fast.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
