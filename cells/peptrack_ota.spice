.subckt peptrack_ota_amp inp inn outp outn cmc ibias short spd vdd vss
* bias
* input diode, 4 um channels for mirror matching
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=4u
* a third of ibias into vbp, fine mode adds half of that again
xmb1 vbp ibias vss vss sg13_lv_nmos w=1.33u l=4u
xmb15 vbp ibias fineref vss sg13_lv_nmos w=0.67u l=4u
* mode switches, minimum length
xmb16 fineref spd_n vss vss sg13_lv_nmos w=1u l=0.13u
* vbp diode, a tenth of a load at the same length
xmb2 vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
* a third of ibias for the pmos cascode bias
xmb3 vbpc ibias vss vss sg13_lv_nmos w=1.33u l=4u
* weak diode, keeps vbpc low enough for 0.2 V across the loads
xmb4 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=1.5u
* copies of xmb2 for the nmos cascode bias and vbn
xmb5 vbnc vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
xmb17 vbn vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
* vbn diode, the sinks copy it 7.7 times
xmb18 vbn vbn vss vss sg13_lv_nmos w=1.33u l=1u
* replica of the cascodes at their length and near their current density, so the fold nodes track
xmb6 vbnc vbnc casmid vss sg13_lv_nmos w=4.5u l=0.35u
* source resistors put the fold nodes near 0.26 V, more resistance in fine mode
xrb casmid casr vss rhigh w=0.5u l=10u
xrb2 casr vss vss rhigh w=0.5u l=5.5u
xmb14 casr spd vss vss sg13_lv_nmos w=2u l=0.13u

* second stage reference, fine mode about a fifth of fast mode
xmb7 vbo ibias vss vss sg13_lv_nmos w=1.35u l=4u
xmb8 vbo ibias fastref vss sg13_lv_nmos w=1.32u l=4u
xmb9 fastref spd vss vss sg13_lv_nmos w=2u l=0.13u
* vbo diode, a fortieth of an output source at the same length
xmb10 vbo vbo vdd vdd sg13_lv_pmos w=2.25u l=0.3u
* spd inverter, minimum size
xmb11 spd_n spd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb12 spd_n spd vdd vdd sg13_lv_pmos w=1u l=0.13u

* input pair
* tail, 22 times xmb2: 128 uA fine, 250 uA fast
xmt tail vbp vdd vdd sg13_lv_pmos w=110u l=0.5u ng=12
* 0.3 um raises the fold-node resistance for 60 dB at ff and cuts flicker noise
xmip foldp inp tail tail sg13_lv_pmos w=36u l=0.3u ng=6
xmin foldn inn tail tail sg13_lv_pmos w=36u l=0.3u ng=6

* folding sinks, the larger share set by cmc
* 0.2 V overdrive for low gm per current
xmsp foldp vbn vss vss sg13_lv_nmos w=10.3u l=1u ng=2
xmsn foldn vbn vss vss sg13_lv_nmos w=10.3u l=1u ng=2
* 2.83 times the cmfb diode; a longer channel lowers cmc's pole and the fast cm margin
xmcp foldp cmc vss vss sg13_lv_nmos w=17u l=0.4u ng=4
xmcn foldn cmc vss vss sg13_lv_nmos w=17u l=0.4u ng=4

* cascodes
* 0.35 um keeps the fold-node pole clear of the fast crossover, 0.4 um gave 6% overshoot at ff
xmkp firstp vbnc foldp vss sg13_lv_nmos w=36u l=0.35u ng=4
xmkn firstn vbnc foldn vss sg13_lv_nmos w=36u l=0.35u ng=4
* wide, because fast mode leaves them under 0.3 V
xmqp firstp vbpc loadp vdd sg13_lv_pmos w=30u l=0.3u ng=6
xmqn firstn vbpc loadn vdd sg13_lv_pmos w=30u l=0.3u ng=6
* ten times xmb2: 57 uA fine, 114 uA fast
xmlp loadp vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
xmln loadn vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10

* track short
* gate on a boosted track gate, because no plain switch conducts at 0.6 V at ss
xmsw1 firstp short firstn vss sg13_lv_nmos w=4u l=0.13u

* second stage
* fine mode alone: 160 uA, about 2 mS
xmop outp firstp vss vss sg13_lv_nmos w=25u l=0.13u ng=5
xmon outn firstn vss vss sg13_lv_nmos w=25u l=0.13u ng=5
* fast mode adds 15 um, 8 mS in all at 0.87 mA
xmofp outp firstp fastoutp vss sg13_lv_nmos w=15u l=0.13u ng=3
xmofn outn firstn fastoutn vss sg13_lv_nmos w=15u l=0.13u ng=3
* about 6 mV at 0.3 mA
xmosp fastoutp spd vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xmosn fastoutn spd vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* forty times xmb10
xmpp outp vbo vdd vdd sg13_lv_pmos w=90u l=0.3u ng=12
xmpn outn vbo vdd vdd sg13_lv_pmos w=90u l=0.3u ng=12

* miller compensation
* about 1.6 kohm puts the zero near the second pole in fast mode: 1 kohm left 4% overshoot
* and a ring at the end of the fast hold at ss, 2 kohm a doublet and 5% overshoot at ff
xrzp outp zp vss rppd w=1u l=6u
xrzn outn zn vss rppd w=1u l=6u
* 0.17 pF sets the fast crossover
xccp firstp zp cap_cmim w=10.5u l=10.5u
xccn firstn zn cap_cmim w=10.5u l=10.5u

* fine mode compensation
* Half of it goes to each cascode source, so the loads' noise is compensated as well as
* the pair's. The total of 0.43 pF is what slewing at ss leaves room for.
xcfp foldp_c outp cap_cmim w=12u l=12u
xcfn foldn_c outn cap_cmim w=12u l=12u
* fold nodes near 0.26 V, so a plain nmos conducts at ss
xmfp foldp_c spd_n foldp vss sg13_lv_nmos w=4u l=0.13u
xmfn foldn_c spd_n foldn vss sg13_lv_nmos w=4u l=0.13u
xclp loadp_c outp cap_cmim w=12u l=12u
xcln loadn_c outn cap_cmim w=12u l=12u
* load nodes about 0.2 V below vdd, so a plain pmos conducts at ss
xmlcp loadp_c spd loadp vdd sg13_lv_pmos w=8u l=0.13u
xmlcn loadn_c spd loadn vdd sg13_lv_pmos w=8u l=0.13u
.ends peptrack_ota_amp

.subckt peptrack_ota_cmfb outp outn vcmo cmc ibias spd vdd vss
* bias
* same reference ratios as the amplifier
xmb1 vbe ibias vss vss sg13_lv_nmos w=1.33u l=4u
xmb3 vbe ibias fineref vss sg13_lv_nmos w=0.67u l=4u
* mode switches, minimum size
xmb4 fineref spd_n vss vss sg13_lv_nmos w=1u l=0.13u
xmb5 spd_n spd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmb6 spd_n spd vdd vdd sg13_lv_pmos w=1u l=0.13u
* a tenth of the tail
xmb2 vbe vbe vdd vdd sg13_lv_pmos w=3u l=0.3u

* sense and reference at half the level
* about 0.2 Mohm a side, a light load on the outputs
xrsp outp sense vss rhigh w=0.5u l=73u
xrsn outn sense vss rhigh w=0.5u l=73u
xrsb sense vss vss rhigh w=0.5u l=36.5u
* feedforward across the sense resistors, phase lead for the cm loop
xcsp outp sense cap_cmim w=4u l=4u
xcsn outn sense cap_cmim w=4u l=4u
xcsb sense vss cap_cmim w=3.6u l=3.6u
xrrt vcmo ref vss rhigh w=0.5u l=73u
xrrb ref vss vss rhigh w=0.5u l=73u
* decoupling
xcr ref vss cap_cmim w=8u l=8u

* error pair
* ten times xmb2
xmt tail vbe vdd vdd sg13_lv_pmos w=30u l=0.3u ng=6
xms cmc sense tail tail sg13_lv_pmos w=12u l=0.2u ng=2
xmr dump ref tail tail sg13_lv_pmos w=12u l=0.2u ng=2
* at the sinks' length, so cmc copies into them by width
xmd cmc cmc vss vss sg13_lv_nmos w=6u l=0.4u
xmdr dump dump vss vss sg13_lv_nmos w=6u l=0.4u
.ends peptrack_ota_cmfb

.subckt peptrack_ota inp inn outp outn vcmo ibias short spd vdd vss
xamp inp inn outp outn cmc ibias short spd vdd vss peptrack_ota_amp
xcmfb outp outn vcmo cmc ibias spd vdd vss peptrack_ota_cmfb
.ends peptrack_ota
