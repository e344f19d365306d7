drawn core alone, switch gate-source voltage over the input range, fast mode
.include cells/peptrack_core.spice
.include cells/peptrack_noc.spice
.param period=6.25n

* 0.35 to 0.85 V in 50 mV steps, two cycles a step, changed 1 ns into hold
.param first={period/2+1n}
vdd vdd 0 pwl(0 0 1n {vdd})
vsource source 0 pwl(0 0.35
+ {first+2*period} 0.35 {first+2*period+0.1n} 0.40 {first+4*period} 0.40 {first+4*period+0.1n} 0.45
+ {first+6*period} 0.45 {first+6*period+0.1n} 0.50 {first+8*period} 0.50 {first+8*period+0.1n} 0.55
+ {first+10*period} 0.55 {first+10*period+0.1n} 0.60 {first+12*period} 0.60 {first+12*period+0.1n} 0.65
+ {first+14*period} 0.65 {first+14*period+0.1n} 0.70 {first+16*period} 0.70 {first+16*period+0.1n} 0.75
+ {first+18*period} 0.75 {first+18*period+0.1n} 0.80 {first+20*period} 0.80 {first+20*period+0.1n} 0.85)
rsource source vin 25

* phases from the clock generator's own drivers, clocked through 50 ohm with 50 ps edges
vclk clock_source 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
rclk clock_source clk 50
xclock clk phi1 phi1_n phi2 vdd 0 peptrack_noc
vspd spd 0 {vdd}

xcore vin top phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core

* comparator input device, reset until it fires late in hold
vcomparator vdd_comparator 0 1.2
vfire fire_source 0 pulse(0 1.2 {0.96*period} 50p 50p {0.04*period-50p} {period})
rfire fire_source fire 50
xload drain top tail 0 sg13_lv_nmos w=4u l=0.13u
xtail tail fire 0 0 sg13_lv_nmos w=4u l=0.13u
xreset drain fire vdd_comparator vdd_comparator sg13_lv_pmos w=1u l=0.13u

.option reltol=1e-5 rshunt=1e12
.save v(clk) v(vin) v(xcore.gate)
.tran 0.5n {23*period} uic

.control
run
set filetype=binary
write core.raw v(clk) v(vin) v(xcore.gate)
.endc
.end
