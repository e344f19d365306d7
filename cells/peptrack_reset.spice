.subckt peptrack_reset vin top on on_n recharge gate vdd vss
* the flip driver scaled to a 4u switch
xcb ct cb cap_cmim w=14u l=14u

* recharge cb
xm1 cb recharge vss vss sg13_lv_nmos w=1u l=0.13u
xm2 vdd gate ct ct sg13_lv_pmos w=2u l=0.13u

* turn-off, within the gap before the amplifier drives the output
xm3 mid on_n vss vss sg13_lv_nmos w=1u l=0.13u
xm4 gate vdd mid vss sg13_lv_nmos w=10u l=0.13u

* turn-on
xm11 mid on_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xm5 g7 gate ct ct sg13_lv_pmos w=0.5u l=0.13u
xm6 g7 on cb vss sg13_lv_nmos w=1u l=0.13u
xm7 gate g7 ct ct sg13_lv_pmos w=1.5u l=0.13u
xm10 g7 gate cb vss sg13_lv_nmos w=0.3u l=0.13u
xm12 g7 on vdd ct sg13_lv_pmos w=0.5u l=0.13u

* input to bottom plate
xm8 vin gate cb vss sg13_lv_nmos w=3u l=0.13u

* about 340 ohm at ss at vcmo, 0.22 ns with 0.65 pF
xsw top gate vin vss sg13_lv_nmos w=4u l=0.13u ng=2

* wire estimates
xcw1 gate vss cparasitic c=10f
xcw2 ct vss cparasitic c=5f
xcw3 cb vss cparasitic c=5f
.ends peptrack_reset
