.subckt peptrack_bank top spd ref vdd vss
* four 250 fF units
xc0 top b0 cap_cmim w=12.9u l=12.9u
xc1 top b1 cap_cmim w=12.9u l=12.9u
xc2 top b2 cap_cmim w=12.9u l=12.9u
xc3 top b3 cap_cmim w=12.9u l=12.9u

* bottom switches, about 150 ohm, 40 ps with a unit
* unit 0 always on, same series resistance as the others
* ref is vss in the direct cell and the amplifier's input node in the buffered cell
xs0 b0 vdd ref vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1 b1 spd_n ref vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2 b2 spd_n ref vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3 b3 spd_n ref vss sg13_lv_nmos w=8u l=0.13u ng=2

* fast mode: bottom plate tied to the top plate
* static, carries only the plate parasitic's charge
xtn1 b1 spd top vss sg13_lv_nmos w=1u l=0.13u
xtp1 b1 spd_n top vdd sg13_lv_pmos w=1u l=0.13u
xtn2 b2 spd top vss sg13_lv_nmos w=1u l=0.13u
xtp2 b2 spd_n top vdd sg13_lv_pmos w=1u l=0.13u
xtn3 b3 spd top vss sg13_lv_nmos w=1u l=0.13u
xtp3 b3 spd_n top vdd sg13_lv_pmos w=1u l=0.13u

* mode inverter, static
xin spd_n spd vss vss sg13_lv_nmos w=0.3u l=0.13u
xip spd_n spd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends peptrack_bank
