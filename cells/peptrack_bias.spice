.subckt peptrack_bias ibias vcmx vcmo vcmr ready spd vdd vss

* constant-gm core
* about 5 uA a branch at tt, near weak inversion; 1 um channels keep the gate
* nodes small, so that the core starts within tens of nanoseconds
xm1 nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1
* four times m1
xm2 pgate nbias src vss sg13_lv_nmos w=4u l=1u ng=2
* sets the current, 10 uA out at tt
xrs src vss vss rppd w=1u l=65u
* 2 um fingers, because single fingers much wider lose current in the model
xm3 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xm4 nbias pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* zero-current hold
* without these resistors leakage alone starts the core during a slow supply
* ramp at ff and 85 C. They keep the loop gain below one at leakage currents,
* so that only xstart can start the core.
xkeep_n nbias vss vss rhigh w=0.5u l=300u
xkeep_p vdd pgate vss rhigh w=0.5u l=300u

* start-up
* kick stays high while nbias is low, and xstart then draws current from pgate
* into nbias. Once m1 conducts, xstart_sense holds kick near vss and xstart is off.
xstart_pull kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* kick follows a fast supply ramp, where the pull-up alone leaves it below ground
xkick vdd kick cap_cmim w=5u l=5u
xstart_sense kick nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* start-up device
xstart pgate kick nbias vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* output mirror
xout_fine ibias pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* adds 20 uA in fast mode
xout_fast ibias pfast vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* mode select
* the pass gate charges pfast (about 2 pF) within a microsecond at ss
xspd_n spd_n spd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xspd_p spd_n spd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xpass_n pfast spd pgate vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass_p pfast spd_n pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpark pfast spd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* common-mode ladder
* 44 equal units set vcmx = 11/44 vdd and vcmo = 20/44 vdd, about 50 uA at tt
* the taps see 4 to 6 kohm, so with their decoupling they settle within about 100 ns of power-up
xr1 tap1 vss vss rppd w=2u l=4u
xr2 tap2 tap1 vss rppd w=2u l=4u
xr3 tap3 tap2 vss rppd w=2u l=4u
xr4 tap4 tap3 vss rppd w=2u l=4u
xr5 tap5 tap4 vss rppd w=2u l=4u
xr6 tap6 tap5 vss rppd w=2u l=4u
xr7 tap7 tap6 vss rppd w=2u l=4u
xr8 tap8 tap7 vss rppd w=2u l=4u
xr9 tap9 tap8 vss rppd w=2u l=4u
xr10 tap10 tap9 vss rppd w=2u l=4u
xr11 vcmx tap10 vss rppd w=2u l=4u

xr12 tap12 vcmx vss rppd w=2u l=4u
xr13 tap13 tap12 vss rppd w=2u l=4u
xr14 tap14 tap13 vss rppd w=2u l=4u
xr15 tap15 tap14 vss rppd w=2u l=4u
xr16 tap16 tap15 vss rppd w=2u l=4u
xr17 tap17 tap16 vss rppd w=2u l=4u
xr18 tap18 tap17 vss rppd w=2u l=4u
xr19 tap19 tap18 vss rppd w=2u l=4u
xr20 vcmo tap19 vss rppd w=2u l=4u

xr21 tap21 vcmo vss rppd w=2u l=4u
xr22 tap22 tap21 vss rppd w=2u l=4u
xr23 tap23 tap22 vss rppd w=2u l=4u
xr24 tap24 tap23 vss rppd w=2u l=4u
xr25 tap25 tap24 vss rppd w=2u l=4u
xr26 tap26 tap25 vss rppd w=2u l=4u
xr27 tap27 tap26 vss rppd w=2u l=4u
xr28 tap28 tap27 vss rppd w=2u l=4u
xr29 tap29 tap28 vss rppd w=2u l=4u
xr30 tap30 tap29 vss rppd w=2u l=4u
xr31 tap31 tap30 vss rppd w=2u l=4u
xr32 tap32 tap31 vss rppd w=2u l=4u
xr33 tap33 tap32 vss rppd w=2u l=4u
xr34 tap34 tap33 vss rppd w=2u l=4u
xr35 tap35 tap34 vss rppd w=2u l=4u
xr36 tap36 tap35 vss rppd w=2u l=4u
xr37 tap37 tap36 vss rppd w=2u l=4u
xr38 tap38 tap37 vss rppd w=2u l=4u
xr39 tap39 tap38 vss rppd w=2u l=4u
xr40 tap40 tap39 vss rppd w=2u l=4u
xr41 tap41 tap40 vss rppd w=2u l=4u
xr42 tap42 tap41 vss rppd w=2u l=4u
xr43 tap43 tap42 vss rppd w=2u l=4u
xr44 vdd tap43 vss rppd w=2u l=4u

* decoupling
* the two sides draw opposite charges from vcmx, and vcmo feeds only the CMFB's
* reference, so 0.5 pF each lets the taps follow a fast supply ramp within a few ns
xcx1 vcmx vss cap_cmim w=18u l=18u
xco1 vcmo vss cap_cmim w=18u l=18u

* reset reference
* the output resets return to vcmr, not to the ladder: in track they carry the
* CMFB's offset current, which on vcmo would move the CMFB's own reference
xriso vcmo vcmr vss rhigh w=0.5u l=7.3u
xcr vcmr vss cap_cmim w=14u l=14u

* ready
* a quarter of the core's branch current charges about 110 fF once the core conducts, so
* the flips start after the amplifier's output stage is biased (about 90 ns at tt and
* 180 ns at ss); before that a flip onto outputs far below vcmo takes x below ground
xready_source charge pgate vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xready_cap charge vss cap_cmim w=8.5u l=8.5u
xready_clear charge kick vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* long channels limit the current while charge ramps through the threshold
xready_n1 ready_b charge vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xready_p1 ready_b charge vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
xready_n2 ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xready_p2 ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends peptrack_bias
