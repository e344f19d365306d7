rc step through a two-resistor section
v1 in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n) ac 1
x1 in out section
.subckt section a b
r1 a mid 500
r2 mid b 500
c1 b 0 1p
.ends
.control
set num_threads=1
save all
tran 0.1n 12n
set filetype=binary
write rc_step.raw v(in) v(out) v(x1.mid)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out) v(x1.mid)
set filetype=binary
set appendwrite
ac lin 1 159.1549431e6 159.1549431e6
write rc_step.raw v(out)
.endc
.end
