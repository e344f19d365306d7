.subckt peptrack_boot vin gate phi1 phi1_n phi2 vdd vss
* 600 fF against about 80 fF on the gate node
xcb ct cb cap_cmim w=20u l=20u

* hold: recharge cb
* discharges the bottom plate within the gap
xm1 cb phi2 vss vss sg13_lv_nmos w=1u l=0.13u
* refills cb within a 2.8 ns fast-mode hold, and holds ct near vdd while m7 first charges
* the gate node, so that cb dips less than 0.1 V below ground before m8 conducts;
* eight times m7, which kept m6 at 1.376 V at ss and 1.32 V (1.408 V with 8u)
xm2 vdd gate ct ct sg13_lv_pmos w=12u l=0.13u

* turn-off, sets the sampling edge
* sampling edge within about 30 ps
xm3 mid phi1_n vss vss sg13_lv_nmos w=2u l=0.13u
* ten times m3, mid must not collapse while the gate node is high
* (1.50 V at ss with 6u, 1.44 V extracted with 12u)
xm4 gate vdd mid vss sg13_lv_nmos w=19.8u l=0.13u

* turn-on
* gate on the boosted node, not phi1: sees only what m2 sees, and is off in track
xm5 g7 gate ct ct sg13_lv_pmos w=0.3u l=0.5u
* starts m7
xm6 g7 phi1 cb vss sg13_lv_nmos w=1u l=0.13u
* settles the gate node within fast-mode track at ss; with 1 um it still rose at
* the sampling edge with a 0.85 V input, and the held value followed vdd there
xm7 gate g7 ct ct sg13_lv_pmos w=1.5u l=0.13u
* holds m7 on with the full vdd across its gate
xm10 g7 gate cb vss sg13_lv_nmos w=1u l=0.13u

* input to bottom plate
* wide, pulls cb up before the gate node has drained ct
xm8 vin gate cb vss sg13_lv_nmos w=16u l=0.13u
* dummy switch, balances the input's load
xm9 vin gate vin vss sg13_lv_nmos w=4u l=0.13u
.ends peptrack_boot
