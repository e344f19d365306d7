buffered cell, full-scale inputs alternating each sample, the clock stopped in the last hold
.include cells/peptrack_fa.spice
.param period=6.25n speed=1
.param samples=32
.param stop={(samples-0.5)*period+period/4}
.param long={4*period}

vdd vdd 0 pwl(0 0 1n {vdd})

* +0.5 V and -0.5 V differential in turn, changed 1 ns into each hold
vsp source_p 0 pulse(0.85 0.35 {period/2+1n} 100p 100p {period-100p} {2*period})
vsn source_n 0 pulse(0.35 0.85 {period/2+1n} 100p 100p {period-100p} {2*period})

* the clock stops low in the hold of the last sample, where the pulse is already at 0
vrun running 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
bclock clock_source 0 v = time < {stop} ? v(running) : 0
.include benches/fa/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack_fa

.save v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.phi2) v(xdut.xflipp.gate) v(xdut.xflipn.gate) v(vdd)

.tran 0.2n {stop+long} uic

.control
set filetype=binary
run
write settling_fast.raw v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.phi2) v(xdut.xflipp.gate) v(xdut.xflipn.gate) v(vdd)

alterparam period=25n
alterparam speed=0
alterparam samples=16
reset
run
write settling_fine.raw v(clk) v(outp) v(outn) v(xdut.vcmo) v(xdut.phi2) v(xdut.xflipp.gate) v(xdut.xflipn.gate) v(vdd)
.endc
.end
