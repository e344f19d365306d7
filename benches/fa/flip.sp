flip switch and output reset driven by the buffered cell's clock generator at 160 MS/s

.param period=6.25n
.param mid={0.455*vdd} high={0.455*vdd+0.25}
.option rshunt=1e12 method=gear reltol=1e-4

vdd vdd 0 pwl(0 0 0.5n {vdd})
vsrc src 0 pulse({vdd} 0 2n 50p 50p {period/2-50p} {period})
rclk src clk 50
xnoc clk vdd vdd phi1e phi1 phi1_n phi2 phi2_n vdd 0 peptrack_noc_fa

* outputs through 100 ohm, stepped in track; top plates on 1 pF
voutp drivep 0 pwl(0 {mid} 12.94n {mid} 13.04n 0.24 19.19n 0.24 19.29n 0.93 25.44n 0.93 25.54n {mid}
+ 31.69n {mid} 31.79n {high} 37.94n {high} 38.04n 0.24 44.19n 0.24 44.29n {high} 50.44n {high} 50.54n 0.93
+ 56.69n 0.93 56.79n 0.24)
voutn driven 0 pwl(0 {mid} 12.94n {mid} 13.04n 0.93 19.19n 0.93 19.29n 0.24 25.44n 0.24 25.54n {high}
+ 31.69n {high} 31.79n {mid} 37.94n {mid} 38.04n 0.93 44.19n 0.93 44.29n 0.24 50.44n 0.24 50.54n {high}
+ 56.69n {high} 56.79n 0.93)
routp drivep outp 100
routn driven outn 100
ctopp topp 0 1p
ctopn topn 0 1p
xflipp outp topp phi2 phi2_n phi1 vdd 0 peptrack_flip
xflipn outn topn phi2 phi2_n phi1 vdd 0 peptrack_flip

* reset outputs on 0.65 pF, driven off vcmo in hold
* side p starts from 0.93 V, the stress level, further out than the 0.25 V of the output range
vcmo vcmo 0 {mid}
vfarp farp 0 0.93
vfarn farn 0 {mid-0.25}
rfarp farp holdp 100
rfarn farn holdn 100
.model holdswitch sw vt={0.5*vdd} vh=0.05 ron=1 roff=1e12
sholdp holdp resetp phi2 0 holdswitch
sholdn holdn resetn phi2 0 holdswitch
cresetp resetp 0 0.65p
cresetn resetn 0 0.65p
xresetp vcmo resetp phi1 phi1_n phi2 reset_gate_p vdd 0 peptrack_reset
xresetn vcmo resetn phi1 phi1_n phi2 reset_gate_n vdd 0 peptrack_reset

* rest of the cell's clock loads: bottom switches, core drivers, and the amplifier short on the p reset's gate
vcmx vcmx 0 {0.25*vdd}
xbottomp vcmx phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xbottomn vcmx phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xwire1e phi1e 0 cparasitic c=10f
xcore1_p 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u
xcore1_n 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u
xcore1n_p 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u
xcore1n_n 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u
xcore2_p 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u
xcore2_n 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u
xshort1 vcmx reset_gate_p vcmx 0 sg13_lv_nmos w=4u l=0.13u

* switch drive against the lower terminal
bflipp flipp 0 v = v(xflipp.gate) - min(v(outp), v(topp))
bflipn flipn 0 v = v(xflipn.gate) - min(v(outn), v(topn))
bresetp resetgp 0 v = v(reset_gate_p) - min(v(vcmo), v(resetp))
bresetn resetgn 0 v = v(reset_gate_n) - min(v(vcmo), v(resetn))

.control
set cycles = 10
let period = 6.25e-9
let stop = 2e-9 + $cycles*period + 0.5e-9
save all
tran 10p $&stop uic
set filetype=binary
write flip.raw all

let supply = vecmax(v(vdd))
let half = supply/2
let level = vecmax(v(vcmo))

* holds and tracks after two whole cycles of start-up
let flip_on = 0
let reset_on = 0
let settle = 0
let error = 0
let k = 3
while k <= $cycles
  let begin = 2e-9 + (k - 1)*period
  let finish = begin + period/2
  let next = begin + period
  unlet p2_rise p1_rise

  meas tran p2_rise when v(phi2)=$&half rise=1 td=$&begin
  foreach side flipp flipn
    unlet final reached
    meas tran final find v($side) at=$&finish
    let target = 0.9*final
    meas tran reached when v($side)=$&target rise=1 td=$&p2_rise
    let flip_on = max(flip_on, reached - p2_rise)
  end

  meas tran p1_rise when v(phi1)=$&half rise=1 td=$&finish
  * the reset's gate is read before clk falls, since phi1 can fall within a few tens of ps of it
  let late = next - 0.3e-9
  foreach side resetgp resetgn
    unlet final reached
    meas tran final find v($side) at=$&late
    let target = 0.9*final
    meas tran reached when v($side)=$&target rise=1 td=$&p1_rise
    let reset_on = max(reset_on, reached - p1_rise)
  end

  unlet inside_p inside_n end_p end_n
  let near_p = level + 0.05
  let near_n = level - 0.05
  meas tran inside_p when v(resetp)=$&near_p fall=1 td=$&p1_rise
  meas tran inside_n when v(resetn)=$&near_n rise=1 td=$&p1_rise
  let settle = max(settle, max(inside_p, inside_n) - p1_rise)
  meas tran end_p find v(resetp) at=$&next
  meas tran end_n find v(resetn) at=$&next
  let error = max(error, max(abs(end_p - level), abs(end_n - level)))
  let k = k + 1
end

* bottom plates over the measured cycles
let from = 2e-9 + 2*period
meas tran cb_p min v(xflipp.cb) from=$&from to=$&stop
meas tran cb_n min v(xflipn.cb) from=$&from to=$&stop
meas tran reset_cb_p min v(xresetp.cb) from=$&from to=$&stop
meas tran reset_cb_n min v(xresetn.cb) from=$&from to=$&stop

let flip_turn_on_ns = flip_on*1e9
let cb_min_v = min(cb_p, cb_n)
let reset_turn_on_ns = reset_on*1e9
let reset_settle_ns = settle*1e9
let reset_error_mv = error*1e3
let reset_cb_min_v = min(reset_cb_p, reset_cb_n)
print flip_turn_on_ns cb_min_v reset_turn_on_ns reset_settle_ns reset_error_mv reset_cb_min_v
.endc

.end
