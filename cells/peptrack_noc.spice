.subckt peptrack_noc_inv a y vdd vss wn=0.15u wp=0.3u l=0.13u
* sized per instance
xn y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends peptrack_noc_inv

.subckt peptrack_noc_nand2 late early y vdd vss wn=0.6u wpe=0.6u wpl=0.15u
* late input next to the output
xn1 y late mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 mid early vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* late pull-up only holds, minimum
xp1 y late vdd vdd sg13_lv_pmos w={wpl} l=0.13u ng=1
* clock pull-up sized per instance
xp2 y early vdd vdd sg13_lv_pmos w={wpe} l=0.13u ng=1
.ends peptrack_noc_nand2

.subckt peptrack_noc clk phi1 phi1_n phi2 vdd vss

* clock complement, drives one nand
xclkb clk clk_b vdd vss peptrack_noc_inv wn=0.3u wp=0.6u
* the bench clock's 50 ps edge kicks clk_b above vdd through xclkb's own overlap,
* so clk_b carries a small nmos load that is on while it is high
xclkb_load vss clk_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* cross-coupled pair
* clock pull-up sets the sampling edge
* late pull-up holds track_n at vdd against the clock pull-up's overlap as clk rises
xnand1 gate2 clk track_n vdd vss peptrack_noc_nand2 wn=0.8u wpe=1.5u wpl=0.5u
* light load, small stack
xnand2 gate1 clk_b hold_n vdd vss peptrack_noc_nand2 wn=0.6u wpe=0.6u wpl=0.15u

* phi1 and phi1_n drivers
* strong pull-down, sampling path
xpre1 track_n track vdd vss peptrack_noc_inv wn=0.8u wp=0.6u
* on while track_n is high, where the clock edge would otherwise lift it above vdd
xtrack_n_load vss track_n vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
* fast rise for two 2u switch gates, and a wide nmos that loads track against xpre1's kick
xdrv1n track phi1_n vdd vss peptrack_noc_inv wn=1.2u wp=3u
* phi1 follows phi1_n, so m3 is off before m7 turns on
xdrv1 phi1_n phi1 vdd vss peptrack_noc_inv wn=0.6u wp=1.6u

* phi2 driver
* two 1u switch gates
xdrv2 hold_n phi2 vdd vss peptrack_noc_inv wn=0.6u wp=1.2u

* gap delay after phi1
* minimum, light load on phi1
xdly1a phi1 d1a vdd vss peptrack_noc_inv wn=0.15u wp=0.3u
xdly1b d1a d1b vdd vss peptrack_noc_inv wn=0.15u wp=0.15u l=0.13u
* drives the nand stack
xdly1c d1b gate1 vdd vss peptrack_noc_inv wn=0.3u wp=0.6u

* pmos loads, on while their node is low, keep d1b and gate1 from dipping below
* ground as their inputs fall. They also set the gap that a longer xdly1b set before.
xd1b_load vdd d1b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xgate1_load vdd gate1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* feedback after hold_n, strong enough to hold gate2 against nand1's output edge
* minimum pull-up, so that d2a rises slowly and xfb2b's overlap does not lift gate2 above vdd
xfb2a hold_n d2a vdd vss peptrack_noc_inv wn=0.3u wp=0.15u
xfb2b d2a gate2 vdd vss peptrack_noc_inv wn=0.6u wp=2u
* nmos load, on while gate2 is high, where track_n's rise and d2a's rise couple into it
xgate2_load vss gate2 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* wire estimates, both sides
xcw1 phi1_n vss cparasitic c=5f
xcw2 phi1 vss cparasitic c=5f
xcw3 phi2 vss cparasitic c=5f

.ends peptrack_noc
