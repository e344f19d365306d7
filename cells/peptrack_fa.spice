.subckt peptrack_fa vinp vinn outp outn clk spd vdd vss

* cores sample on the bottom plates: ref is the amplifier's input node
xp vinp ap phi1 phi1_n phi2 spd xp vdd vss peptrack_core
xn vinn an phi1 phi1_n phi2 spd xn vdd vss peptrack_core

* bottom switches, open first and set the sampling instant
* x sits near vdd/4, so a plain nmos has 0.75 V of gate drive; about 25 ohm at tt
xbottomp xp phi1e vcmx vss sg13_lv_nmos w=20u l=0.13u ng=4
xbottomn xn phi1e vcmx vss sg13_lv_nmos w=20u l=0.13u ng=4

* flip: top plates onto the outputs in hold
xflipp outp ap phi2 phi2_n phi1 vdd vss peptrack_flip
xflipn outn an phi2 phi2_n phi1 vdd vss peptrack_flip

* outputs reset in track
* the p side's boosted gate also closes the amplifier's first-stage short, whose nodes
* sit near 0.6 V, where no switch on phi1 or phi1_n conducts at ss
xresetp vcmr outp phi1 phi1_n phi2 track_gate vdd vss peptrack_reset
xresetn vcmr outn phi1 phi1_n phi2 track_gate_n vdd vss peptrack_reset

* x of the p side on the inverting input
xamp xn xp outp outn vcmo ibias track_gate spd vdd vss peptrack_ota
xbias ibias vcmx vcmo vcmr ready spd vdd vss peptrack_bias
xclock clk ready spd phi1e phi1 phi1_n phi2 phi2_n vdd vss peptrack_noc_fa

* wire estimates, until the blocks are drawn
xcwxp xp vss cparasitic c=10f
xcwxn xn vss cparasitic c=10f
xcwap ap vss cparasitic c=5f
xcwan an vss cparasitic c=5f
xcwop outp vss cparasitic c=10f
xcwon outn vss cparasitic c=10f
xcwcx vcmx vss cparasitic c=10f
xcwco vcmo vss cparasitic c=10f
xcwcr vcmr vss cparasitic c=10f
xcwe phi1e vss cparasitic c=10f
.ends peptrack_fa
