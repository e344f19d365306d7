.subckt peptrack_switch vin top gate vss
* 45 to 57 ohm at tt over the input, 50 ps with 1 pF
xm1 top gate vin vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends peptrack_switch
