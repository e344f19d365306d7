buffered cell, zero differential input, fast mode, output offset
.include cells/peptrack_fa.spice
.param period=6.25n speed=1
.param settle=32

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 0.6
vsn source_n 0 0.6
.include benches/fa/clock.spice
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {(settle+9)*period} uic

.control
run
set filetype=binary
write offset.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
