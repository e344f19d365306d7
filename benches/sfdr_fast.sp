sfdr in fast mode, 71.25 MHz at 160 MS/s, from one of four start states
.include cells/peptrack_core.spice
.include cells/peptrack_noc.spice
.param period=6.25n speed=1
.param tone={57/128/period}
.param plate=0

vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 sin(0.6 0.25 {tone})
vsn source_n 0 sin(0.6 -0.25 {tone})
.include benches/fixture.spice

* the cell's blocks at this level, so that probes reach inside an extracted core
xp vinp outp phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xn vinn outn phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xclock clk phi1 phi1_n phi2 vdd 0 peptrack_noc

* disabled bottom plates at the start: empty as in every other bench, but set in two states
.ic v(xp.xbank.b1)={plate} v(xp.xbank.b2)={plate} v(xp.xbank.b3)={plate}
.ic v(xn.xbank.b1)={plate} v(xn.xbank.b2)={plate} v(xn.xbank.b3)={plate}

.save v(clk) v(vinp) v(vinn) v(outp) v(outn) v(vdd) i(vdd)
+ v(xp.xbank.b1) v(xp.xbank.b2) v(xp.xbank.b3)
+ v(xn.xbank.b1) v(xn.xbank.b2) v(xn.xbank.b3)

.control
* clk high from empty capacitors unless benches/starts.py sets another state
if $?state = 0
  set state = clock_high
end
set filetype=binary

* clk low first: the comparator's fire moves with the sampling edge; the clock's high
* level is the supply, read from a short run of the ramp
strcmp other $state clock_low
if $other = 0
  tran 0.1n 1.1n uic
  let supply = v(vdd)[length(v(vdd)) - 1]
  set supply = "$&supply"
  alter @vclk[pulse] = [ 0 $supply 3.125n 50p 50p 3.075n 6.25n ]
  alter @vfire[pulse] = [ 0 1.2 2.875n 50p 50p 0.2n 6.25n ]
end
strcmp other $state plate_low
if $other = 0
  alterparam plate=-0.2
  reset
end
strcmp other $state plate_high
if $other = 0
  alterparam plate=0.6
  reset
end

tran 0.5n 835n uic
write start_{$state}.raw v(clk) v(vinp) v(vinn) v(outp) v(outn)
let supply_power = -i(vdd)*v(vdd)*1e6
meas tran power_uw avg supply_power from=25n

* after the four settling cycles, as for sfdr
let lowest = 1
foreach plate xp.xbank.b1 xp.xbank.b2 xp.xbank.b3 xn.xbank.b1 xn.xbank.b2 xn.xbank.b3
  meas tran plate_low min v($plate) from=25n
  let lowest = min(lowest, plate_low)
end
let plate_min_v = lowest
print plate_min_v
.endc
.end
