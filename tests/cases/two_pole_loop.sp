two-pole loop with Middlebrook voltage and current injections
* loop gain gm1 z1 gm2 (z2 || rl) with z = r || c: poles at 1/(r1 c1) and 1/((r2 || rl) c2)
.param gm1=1m r1=100k c1=7.96p gm2=1m r2=2k c2=5.3p rl=2k
.param amplitude_v=1m amplitude_i=1u

* tones at 3, 6, 11, 20, 38 and 72 MHz, whole cycles of 1 MHz
.func tones(a) {a*(sin(2*pi*3e6*time) + sin(2*pi*6e6*time + 1.1) + sin(2*pi*11e6*time + 2.3)
+ + sin(2*pi*20e6*time + 0.4) + sin(2*pi*38e6*time + 1.7) + sin(2*pi*72e6*time + 2.9))}

* voltage run: source in series from y_v to x_v
g1v 0 n1_v x_v 0 {gm1}
r1v n1_v 0 {r1}
c1v n1_v 0 {c1}
g2v y_v 0 n1_v 0 {gm2}
r2v y_v 0 {r2}
c2v y_v 0 {c2}
binj_v x_v y_v v = tones(amplitude_v)
rlv x_v 0 {rl}

* current run: current into the break node between two sensing sources
g1i 0 n1_i x_i 0 {gm1}
r1i n1_i 0 {r1}
c1i n1_i 0 {c1}
g2i y_i 0 n1_i 0 {gm2}
r2i y_i 0 {r2}
c2i y_i 0 {c2}
vsense_y y_i break_i 0
binj_i 0 break_i i = tones(amplitude_i)
vsense_x break_i x_i 0
rli x_i 0 {rl}

.control
set num_threads=1
tran 0.2n 2u
set filetype=binary
write two_pole_v.raw v(x_v) v(y_v)
write two_pole_i.raw i(vsense_x) i(vsense_y)
.endc
.end
