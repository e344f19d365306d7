sfdr in fast mode, 65 MHz at 160 MS/s, 32-point record
.include cells/peptrack.spice
.param period=6.25n speed=1
.param tone={13/32/period}

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {36*period} uic

.control
run
set filetype=binary
write sfdr_fast_short.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
