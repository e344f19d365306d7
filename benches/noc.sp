peptrack_noc clock generator at 160 and 40 MS/s

.param period=6.25n

* supply ramped with the clock high: a direct operating point at full supply
* lands in a false state with hold_n near 1.0 V
vdd vdd 0 pwl(0 0 0.5n {vdd})
vsrc src 0 pulse({vdd} 0 2n 50p 50p {period/2-50p} {period})
rclk src clk 50

xnoc clk phi1 phi1_n phi2 vdd 0 peptrack_noc

* switch gate loads, two sides
xload1n_a 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xload1n_b 0 phi1_n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xload1_a 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xload1_b 0 phi1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xload2_a 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xload2_b 0 phi2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set cycles = 5

* 160 MS/s first, then 40 MS/s with a _40 suffix
foreach period 6.25e-9 25e-9
  alterparam period = $period
  reset
  let stop = 2e-9 + $cycles*$period + 0.5e-9
  let step = $period/1000
  tran $&step $&stop

  let supply = vecmax(v(vdd))
  let half = supply/2

* gap_fall after the clk falling edge, gap_rise after the rising one
* edges count from the end of the ramp, first cycle included
  let gap_fall = 1
  let gap_rise = 1
  let delay = 0
  let k = 1
  while k <= $cycles
    unlet fall_gap rise_gap clk_delay
    meas tran fall_gap trig v(phi1) val=$&half td=1.5n fall=$&k targ v(phi2) val=$&half td=1.5n rise=$&k
    meas tran rise_gap trig v(phi2) val=$&half td=1.5n fall=$&k targ v(phi1) val=$&half td=1.5n rise=$&k
    meas tran clk_delay trig v(clk) val=$&half td=1.5n fall=$&k targ v(phi1_n) val=$&half td=1.5n rise=$&k
    let gap_fall = min(gap_fall, fall_gap)
    let gap_rise = min(gap_rise, rise_gap)
    let delay = max(delay, clk_delay)
    let k = k + 1
  end

* whole periods after the first
  let from = 2e-9 + $period
  let to = 2e-9 + $cycles*$period
  meas tran supply_current avg i(vdd) from=$&from to=$&to

  let gap_rise_ps = gap_rise*1e12
  let gap_fall_ps = gap_fall*1e12
  let delay_ps = delay*1e12
  let power_uw = -supply_current*supply*1e6
  if $period < 10e-9
    print gap_rise_ps gap_fall_ps delay_ps power_uw
  else
    let gap_rise_40_ps = gap_rise_ps
    let gap_fall_40_ps = gap_fall_ps
    let power_40_uw = power_uw
    print gap_rise_40_ps gap_fall_40_ps power_40_uw
  end
end
.endc

.end
