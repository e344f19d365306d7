hold-mode feedthrough, fast mode and then fine mode
.include cells/peptrack.spice
.param period=6.25n speed=1
.param swing=0

* +0.25 V differential at every sampling edge; with swing=1 the input moves to
* -0.25 V from 0.1 of the period into hold and is back before track
vdd vdd 0 pwl(0 0 1n {vdd})
vmove move 0 pulse(0 1 {0.6*period} 100p 100p {0.36*period-100p} {period})
bsp source_p 0 v = 0.725 - 0.25*swing*v(move)
bsn source_n 0 v = 0.475 + 0.25*swing*v(move)
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)

.control
set filetype=binary
tran 0.5n 125n uic
write feed_fast_static.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
alterparam swing=1
reset
tran 0.5n 125n uic
write feed_fast_moving.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)

alterparam period=25n
alterparam speed=0
alterparam swing=0
reset
tran 0.5n 325n uic
write feed_fine_static.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
alterparam swing=1
reset
tran 0.5n 325n uic
write feed_fine_moving.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
