buffered cell, ripple on vdd against the sidebands of a full-scale 65 MHz tone, fast mode
.include cells/peptrack_fa.spice
.param period=6.25n speed=1
.param tone={13/32/period}
.param settle=32

vsupply supply 0 pwl(0 0 1n {vdd})
vripple vdd supply sin(0 0.02 10meg)
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {(settle+33)*period} uic

.control
run
set filetype=binary
write psr_tone.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
