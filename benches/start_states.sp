sfdr in fast mode from four start states
.include cells/peptrack.spice
.param period=6.25n speed=1
.param tone={57/128/period}
.param plate=0.6

vdd vdd 0 {vdd}
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fixture.spice

* disabled bottom plates at the start
.ic v(xdut.xp.xbank.b1)={plate} v(xdut.xp.xbank.b2)={plate} v(xdut.xp.xbank.b3)={plate}
.ic v(xdut.xn.xbank.b1)={plate} v(xdut.xn.xbank.b2)={plate} v(xdut.xn.xbank.b3)={plate}

.save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd)
+ v(xdut.xp.xbank.b1) v(xdut.xp.xbank.b2) v(xdut.xp.xbank.b3)
+ v(xdut.xn.xbank.b1) v(xdut.xn.xbank.b2) v(xdut.xn.xbank.b3)

.control
set filetype=binary
set floor = 1
foreach state clock_high clock_low plate_low plate_high
  strcmp other $state clock_low
  if $other = 0
    let supply = v(vdd)[0]
    set supply = "$&supply"
    alter @vclk[pulse] = [ 0 $supply 3.125n 50p 50p 3.075n 6.25n ]
  end
  strcmp other $state plate_low
  if $other = 0
    alter @vclk[pulse] = [ $supply 0 3.125n 50p 50p 3.075n 6.25n ]
    alterparam plate=-0.2
    reset
  end
  strcmp other $state plate_high
  if $other = 0
    alterparam plate=0.6
    reset
  end
  tran 0.1n 835n
  write start_{$state}.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
* after the four settling cycles, as for sfdr
  let lowest = 1
  foreach plate xp.xbank.b1 xp.xbank.b2 xp.xbank.b3 xn.xbank.b1 xn.xbank.b2 xn.xbank.b3
    meas tran plate_low min v(xdut.$plate) from=25n
    let lowest = min(lowest, plate_low)
  end
  let plate_min_{$state}_v = lowest
  print plate_min_{$state}_v
  let floor = min(lowest, $floor)
  set floor = "$&floor"
end
let plate_min_v = $floor
print plate_min_v
.endc
.end
