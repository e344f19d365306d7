peptrack_noc_fa clock generator with the buffered cell's loads at 160 MS/s

.param period=6.25n
.option method=gear reltol=1e-4

* supply ramped with the clock high, from empty nodes
vdd vdd 0 pwl(0 0 0.5n {vdd})
vclock vdd_clock 0 pwl(0 0 0.5n {vdd})
vsrc src 0 pulse({vdd} 0 2n 50p 50p {period/2-50p} {period})
rclk src clk 50

xnoc clk vdd_clock vdd_clock phi1e phi1 phi1_n phi2 phi2_n vdd_clock 0 peptrack_noc_fa

* common modes and outputs
vcmx vcmx 0 {0.25*vdd}
vcmo vcmo 0 {0.455*vdd}
voutp drivep 0 {0.455*vdd+0.25}
voutn driven 0 {0.455*vdd-0.25}
routp drivep outp 100
routn driven outn 100
xloadp outp 0 cap_cmim w=18.25u l=18.25u
xloadn outn 0 cap_cmim w=18.25u l=18.25u
vtopp sourcep 0 {0.455*vdd+0.25}
vtopn sourcen 0 {0.455*vdd-0.25}
rtopp sourcep ap 200
rtopn sourcen an 200

* flip switches and output resets
xflipp outp ap phi2 phi2_n phi1 vdd 0 peptrack_flip
xflipn outn an phi2 phi2_n phi1 vdd 0 peptrack_flip
xresetp vcmo outp phi1 phi1_n phi2 reset_gate_p vdd 0 peptrack_reset
xresetn vcmo outn phi1 phi1_n phi2 reset_gate_n vdd 0 peptrack_reset

* bottom switches
xbottomp vcmx phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xbottomn vcmx phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xwire1e phi1e 0 cparasitic c=10f

* core drivers, gate equivalents of m6 (phi1), m3 (phi1_n) and m1 (phi2)
xcore1_p 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u
xcore1_n 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u
xcore1n_p 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u
xcore1n_n 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u
xcore2_p 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u
xcore2_n 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u

* amplifier's first-stage short, on the p side's reset gate
xshort1 vcmx reset_gate_p vcmx 0 sg13_lv_nmos w=4u l=0.13u

.save v(vdd_clock) v(clk) v(phi1e) v(phi1) v(phi1_n) v(phi2) v(phi2_n) i(vclock)

.control
set cycles = 4
let period = 6.25e-9
let stop = 2e-9 + $cycles*period + 0.5e-9
let step = period/1000
tran $&step $&stop uic

let supply = vecmax(v(vdd_clock))
let half = supply/2

* gaps and leads are the least over the cycles, delays the largest, first cycle included
let gap_fall = 1
let gap_rise = 1
let lead = 1
let core_lead = 1
let after = 1
let n_lead = 1
let delay = 0
let start = 0
let k = 1
while k <= $cycles
  unlet hold_start fall_gap rise_gap e_lead e_core_lead e_after p2n_lead clk_delay
  meas tran fall_gap trig v(phi1) val=$&half td=1.5n fall=$&k targ v(phi2) val=$&half td=1.5n rise=$&k
  meas tran rise_gap trig v(phi2) val=$&half td=1.5n fall=$&k targ v(phi1) val=$&half td=1.5n rise=$&k
  meas tran e_lead trig v(phi1e) val=$&half td=1.5n fall=$&k targ v(phi1) val=$&half td=1.5n fall=$&k
  meas tran e_core_lead trig v(phi1e) val=$&half td=1.5n fall=$&k targ v(phi1_n) val=$&half td=1.5n rise=$&k
  meas tran e_after trig v(phi2) val=$&half td=1.5n fall=$&k targ v(phi1e) val=$&half td=1.5n rise=$&k
  meas tran p2n_lead trig v(phi2_n) val=$&half td=1.5n fall=$&k targ v(phi2) val=$&half td=1.5n rise=$&k
  meas tran clk_delay trig v(clk) val=$&half td=1.5n fall=$&k targ v(phi1e) val=$&half td=1.5n fall=$&k
  let gap_fall = min(gap_fall, fall_gap)
  let gap_rise = min(gap_rise, rise_gap)
  let lead = min(lead, e_lead)
  let core_lead = min(core_lead, e_core_lead)
  let after = min(after, e_after)
  let n_lead = min(n_lead, p2n_lead)
  meas tran hold_start trig v(clk) val=$&half td=1.5n fall=$&k targ v(phi2) val=$&half td=1.5n rise=$&k
  let delay = max(delay, clk_delay)
  let start = max(start, hold_start)
  let k = k + 1
end

* whole periods after the first
let from = 2e-9 + period
let to = 2e-9 + $cycles*period
meas tran clock_current avg i(vclock) from=$&from to=$&to

let gap_fall_ps = gap_fall*1e12
let gap_rise_ps = gap_rise*1e12
let phi1e_lead_ps = lead*1e12
let phi1e_core_lead_ps = core_lead*1e12
let phi1e_after_phi2_ps = after*1e12
let phi2_n_lead_ps = n_lead*1e12
let phi1e_delay_ps = delay*1e12
let hold_start_ps = start*1e12
let clock_power_uw = -clock_current*supply*1e6
print gap_fall_ps gap_rise_ps phi1e_lead_ps phi1e_core_lead_ps phi1e_after_phi2_ps phi2_n_lead_ps phi1e_delay_ps hold_start_ps clock_power_uw
.endc

.end
