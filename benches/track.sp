track from power-up, fine mode, slow sine then dc steps
.include cells/peptrack.spice
.param period=25n speed=0
.param ramp=100n
.param sine_end={ramp+64*period}

* supply ramp with every capacitor empty
vdd vdd 0 pwl(0 0 1n {vdd})

* one sine period over 64 samples, then +0.5, 0 and -0.5 V differential, 4 cycles each;
* the steps change in hold, 1 ns after a falling edge
.param step1={sine_end+period/2+1n}
vsteps steps 0 pwl(0 0 {step1} 0 {step1+1n} 0.5 {step1+4*period} 0.5 {step1+4*period+1n} 0
+ {step1+8*period} 0 {step1+8*period+1n} -0.5 {step1+20*period} -0.5)
bdiff difference 0 v = (time < sine_end ? 0.5*sin(2*pi*(time-ramp)/(64*period)) : 0) + v(steps)
bsp source_p 0 v = 0.6 + 0.5*v(difference)
bsn source_n 0 v = 0.6 - 0.5*v(difference)
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

.save v(clk) v(vinp) v(vinn) v(outp) v(outn)
.tran 0.5n {sine_end+13*period} uic

.control
run
set filetype=binary
write track.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
.endc
.end
