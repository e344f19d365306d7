.include peptrack_noc.spice

.subckt peptrack_noc_fa_aoi21 late early hold y vdd vss wn=0.5u wpe=1u wpl=1.12u wph=4u
* the nand of late and early, pulled low while hold is high
xn1 y late mid vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 mid early vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn3 y hold vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp1 y late top vdd sg13_lv_pmos w={wpl} l=0.13u ng=1
xp2 y early top vdd sg13_lv_pmos w={wpe} l=0.13u ng=1
* static, wide so that it adds little to the rise of y
xp3 top hold vdd vdd sg13_lv_pmos w={wph} l=0.13u ng=1
* top floats while hold is high, and on a fast supply ramp it would rise past vdd
xtop_cap top vdd cap_cmim w=3u l=3u
.ends peptrack_noc_fa_aoi21

.subckt peptrack_noc_fa_nor2 fast static y vdd vss wn=0.3u wp=0.9u
xn1 y fast vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xn2 y static vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* static input next to vdd: while it is off, the node between the two follows y
xp1 y fast mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xp2 mid static vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends peptrack_noc_fa_nor2

.subckt peptrack_noc_fa clk ready spd phi1e phi1 phi1_n phi2 phi2_n vdd vss

* sampling delay in fine mode
* the top plates lag the input through the switches, so in fine mode the whole generator
* runs about 150 ps behind clk through a poly rc, whose delay moves little with vdd and
* grows at ss as the switches slow; fast mode has no time to spare in its hold and passes
* clk through an nmos, which carries the falling edge whole and the rising one to the
* gates' thresholds; a pmos beside it would need an spd_n that clk's edges kick past the rails
xdelay_r clk clk_late vss rppd w=0.5u l=7u
xdelay_c clk_late vss cap_cmim w=3u l=3u
xbypass clk spd clk_late vss sg13_lv_nmos w=10u l=0.13u ng=2

xready ready ready_n vdd vss peptrack_noc_inv wn=0.6u wp=1.2u

* clock complement, drives one nand
* held low until the bias block is ready: with phi1_n held low the nand's middle node
* floats, and clk_b's edges would kick it below ground
xclkb clk_late ready_n clk_b vdd vss peptrack_noc_fa_nor2 wn=0.3u wp=0.9u
xclk_b_nload vss clk_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xclk_b_pload vdd clk_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* sampling edge: two gates from clk_late, 81 ps from clk at ss in fast mode
* clock pull-up sets the edge; phi2_n keeps phi1e low until phi2 has fallen
xnande phi2_n clk_late early_n vdd vss peptrack_noc_nand2 wn=1.6u wpe=8u wpl=2u
* wide nmos so that phi1e leads phi1 with the faster core path behind it
xdrve early_n phi1e vdd vss peptrack_noc_inv wn=16u wp=4u

* cross-coupled pair
* the cell tracks until the bias block is ready: a hold before then would flip the
* top plates onto the outputs of an amplifier without bias and take x far below ground
* wide clock and hold pull-ups bring the hold forward, and the stack sets the gap before phi1 rises
xnand1 gate2 clk_late ready_n track_n vdd vss peptrack_noc_fa_aoi21 wn=0.75u wpe=2.5u wpl=1.12u wph=6u
* the stack sets the gap before phi2 rises
xnand2 phi1_n clk_b hold_n vdd vss peptrack_noc_nand2 wn=0.7u wpe=0.6u wpl=0.15u
xtrack_n_nload vss track_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xtrack_n_pload vdd track_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* phi1 and phi1_n drivers
* the falling edge of phi1 is sized up, its rising edge is left as it was
xpre1 track_n track vdd vss peptrack_noc_inv wn=3u wp=2u
xdrv1n track phi1_n vdd vss peptrack_noc_inv wn=3u wp=10u
* phi1 follows phi1_n
xdrv1 phi1_n phi1 vdd vss peptrack_noc_inv wn=4u wp=4u

* phi2 and phi2_n drivers
* rising edge of phi2 sized up
xpre2 hold_n hold vdd vss peptrack_noc_inv wn=1u wp=3.5u
xdrv2n hold phi2_n vdd vss peptrack_noc_inv wn=6u wp=5u
* phi2 follows phi2_n
xdrv2 phi2_n phi2 vdd vss peptrack_noc_inv wn=3u wp=8u
xphi2_nload vss phi2 vss vss sg13_lv_nmos w=1u l=0.3u ng=1

* gap after phi2 falls: feedback from hold_n
xfb2a hold_n d2a vdd vss peptrack_noc_inv wn=0.3u wp=0.15u
xfb2b d2a gate2 vdd vss peptrack_noc_inv wn=0.6u wp=2u
xgate2_nload vss gate2 vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1
xgate2_pload vdd gate2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1

* wire estimates, both sides
xcw0 phi1e vss cparasitic c=10f
xcw1 phi1_n vss cparasitic c=10f
xcw2 phi1 vss cparasitic c=10f
xcw3 phi2 vss cparasitic c=10f
xcw4 phi2_n vss cparasitic c=5f

.ends peptrack_noc_fa
