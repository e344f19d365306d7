.subckt peptrack_noc_inv a y vdd vss wn=0.15u wp=0.3u l=0.13u
* sized per instance
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends peptrack_noc_inv

.subckt peptrack_noc_nand2 late early y vdd vss wn=0.6u wpe=0.6u wpl=0.15u
* late input next to the output
xn1 y late mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 mid early vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* late pull-up holds the output while the early input moves
xp1 y late vdd vdd sg13_lv_pmos w={wpl} l=0.13u ng=1
* clock pull-up sized per instance
xp2 y early vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1
.ends peptrack_noc_nand2

.subckt peptrack_noc clk phi1 phi1_n phi2 vdd vss

* clock complement, drives one nand
xclkb clk clk_b vdd vss peptrack_noc_inv wn=0.3u wp=0.6u
* the bench clock's 50 ps edges kick clk_b past both rails through xclkb's overlap
xclk_b_nload vss clk_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xclk_b_pload vdd clk_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* cross-coupled pair
* clock pull-up sets the sampling edge; late pull-up holds track_n against its
* channel charge as clk rises
xnand1 gate2 clk track_n vdd vss peptrack_noc_nand2 wn=1.2u wpe=2u wpl=1.12u
* light load, small stack
xnand2 gate1 clk_b hold_n vdd vss peptrack_noc_nand2 wn=0.6u wpe=0.6u wpl=0.15u
* track_n is kicked above vdd as clk rises and below ground as it falls
xtrack_n_nload vss track_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xtrack_n_pload vdd track_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* phi1 and phi1_n drivers
* sampling path; the pmos sets the start of track and holds track as track_n rises
xpre1 track_n track vdd vss peptrack_noc_inv wn=1.2u wp=1.2u
xtrack_nload vss track vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1
* fast rise for two 2u switch gates; the nmos holds phi1_n as track falls
xdrv1n track phi1_n vdd vss peptrack_noc_inv wn=2u wp=4u
xphi1_n_pload vdd phi1_n vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
* phi1 follows phi1_n, so m3 is off before m7 turns on
xdrv1 phi1_n phi1 vdd vss peptrack_noc_inv wn=0.64u wp=2u
xphi1_nload vss phi1 vss vss sg13_lv_nmos w=0.8u l=0.3u ng=1

* phi2 driver
* two 1u switch gates
xdrv2 hold_n phi2 vdd vss peptrack_noc_inv wn=0.6u wp=1.2u

* gap after phi1 falls: one inverter and the loads on its output
xdly1 phi1 gate1 vdd vss peptrack_noc_inv wn=0.3u wp=0.6u
xgate1_nload vss gate1 vss vss sg13_lv_nmos w=0.7u l=0.5u ng=1
xgate1_pload vdd gate1 vdd vdd sg13_lv_pmos w=0.7u l=0.5u ng=1

* gap after phi2 falls: feedback from hold_n
* minimum pull-up, so that d2a rises slowly and xfb2b's overlap does not lift gate2 above vdd
xfb2a hold_n d2a vdd vss peptrack_noc_inv wn=0.3u wp=0.15u
* strong enough to hold gate2 against nand1's output edge
xfb2b d2a gate2 vdd vss peptrack_noc_inv wn=0.6u wp=2u
xgate2_nload vss gate2 vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1
xgate2_pload vdd gate2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* wire estimates, both sides
xcw1 phi1_n vss cparasitic c=5f
xcw2 phi1 vss cparasitic c=5f
xcw3 phi2 vss cparasitic c=5f

.ends peptrack_noc
