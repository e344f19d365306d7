.subckt peptrack_flip vin top on on_n recharge vdd vss
* 1.18 pF against about 130 fF on the gate node
xcb ct cb cap_cmim w=28u l=28u

* recharge cb
xm1 cb recharge vss vss sg13_lv_nmos w=2u l=0.13u
xm2 vdd gate ct ct sg13_lv_pmos w=8u l=0.13u

* turn-off
* weak against m7, so that mid falls no faster than the gate node (1.38 V on m4 at 0.93 V in)
xm3 mid on_n vss vss sg13_lv_nmos w=2.5u l=0.13u
xm4 gate vdd mid vss sg13_lv_nmos w=36u l=0.13u

* turn-on
* on_n falls first and lifts mid to vdd, so m4 starts the gate node from vdd less a threshold
* before m7 conducts; cb then stays above ground as m7 takes over
xm11 mid on_n vdd vdd sg13_lv_pmos w=8u l=0.13u
xm5 g7 gate ct ct sg13_lv_pmos w=2u l=0.13u
xm6 g7 on cb vss sg13_lv_nmos w=3u l=0.13u
* four times the core's: 90% of the final gate drive within 0.4 ns at ss
xm7 gate g7 ct ct sg13_lv_pmos w=6u l=0.13u
* small, it holds m7 on against the falling gate node at turn-off
xm10 g7 gate cb vss sg13_lv_nmos w=0.5u l=0.13u

* turn-off, first step
* on falls and lifts g7 to vdd, so m7 lets go of the gate node before m3 and m4 pull it
* down; otherwise m7 drains cb below ground and the switch is still on when phi1 rises
xm12 g7 on vdd ct sg13_lv_pmos w=2u l=0.13u

* input to bottom plate
* no dummy: the amplifier drives this input
xm8 vin gate cb vss sg13_lv_nmos w=12u l=0.13u

* 56 to 75 ohm at ss over 0.24 to 0.74 V
xsw top gate vin vss sg13_lv_nmos w=20u l=0.13u ng=10

* wire estimates
xcw1 gate vss cparasitic c=10f
xcw2 ct vss cparasitic c=5f
xcw3 cb vss cparasitic c=5f
.ends peptrack_flip
