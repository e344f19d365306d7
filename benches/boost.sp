switch gate-source voltage over the input range, fast mode
.include cells/peptrack.spice
.param period=6.25n speed=1

* 0.35 to 0.85 V in 50 mV steps, two cycles a step, changed 1 ns into hold
.param first={period/2+1n}
vdd vdd 0 pwl(0 0 1n {vdd})
vsp source_p 0 pwl(0 0.35
+ {first+2*period} 0.35 {first+2*period+0.1n} 0.40 {first+4*period} 0.40 {first+4*period+0.1n} 0.45
+ {first+6*period} 0.45 {first+6*period+0.1n} 0.50 {first+8*period} 0.50 {first+8*period+0.1n} 0.55
+ {first+10*period} 0.55 {first+10*period+0.1n} 0.60 {first+12*period} 0.60 {first+12*period+0.1n} 0.65
+ {first+14*period} 0.65 {first+14*period+0.1n} 0.70 {first+16*period} 0.70 {first+16*period+0.1n} 0.75
+ {first+18*period} 0.75 {first+18*period+0.1n} 0.80 {first+20*period} 0.80 {first+20*period+0.1n} 0.85)
bsn source_n 0 v = 1.2 - v(source_p)
.include benches/fixture.spice
xdut vinp vinn outp outn clk spd vdd 0 peptrack

* replica of the switch, biased at the switch's own terminals with 1 mV across it
breplica_g replica_g 0 v = v(xdut.xp.gate)
breplica_s replica_s 0 v = v(vinp)
breplica_d replica_d 0 v = v(vinp) + 1m
xreplica replica_d replica_g replica_s 0 sg13_lv_nmos w=20u l=0.13u ng=10

.save v(clk) v(vinp) v(vinn) v(xdut.xp.gate) v(xdut.xn.gate) i(breplica_d)
.tran 0.5n {23*period} uic

.control
run
set filetype=binary
write boost.raw v(clk) v(vinp) v(vinn) v(xdut.xp.gate) v(xdut.xn.gate)

* late in the track phases at 0.35, 0.6 and 0.85 V
let vgs = v(xdut.xp.gate) - v(vinp)
let ron = 1e-3 / abs(i(breplica_d))
meas tran vin_low find v(vinp) at=15.3125n
meas tran vgs_low find vgs at=15.3125n
meas tran ron_low find ron at=15.3125n
meas tran vin_mid find v(vinp) at=77.8125n
meas tran vgs_mid find vgs at=77.8125n
meas tran ron_mid find ron at=77.8125n
meas tran vin_high find v(vinp) at=140.3125n
meas tran vgs_high find vgs at=140.3125n
meas tran ron_high find ron at=140.3125n
.endc
.end
