pedestal at zero differential input, fine mode
.include cells/peptrack.spice
.param period=25n speed=0

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 0.6
vsn source_n 0 0.6
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {12*period} uic

.control
run
set filetype=binary
write pedestal.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
