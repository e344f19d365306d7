* clock and 50 ohm differential source
vclk clock_source 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
rclk clock_source clk 50
rinp source_p vinp 25
rinn source_n vinn 25
vspd spd 0 {speed*vdd}

* clocked comparator on its own supply, reset until it fires late in hold
* the held value is read at 0.45 of the period, just before fire rises
.param fire_at={0.46*period}
vcomparator vdd_comparator 0 1.2
vfire fire_source 0 pulse(0 1.2 {period/2+fire_at} 50p 50p {period/2-fire_at-50p} {period})
rfire fire_source fire 50

* input pair
xloadp drain_p outp tail 0 sg13_lv_nmos w=4u l=0.13u
xloadn drain_n outn tail 0 sg13_lv_nmos w=4u l=0.13u
xtail tail fire 0 0 sg13_lv_nmos w=4u l=0.13u

* latch
xlatchnp decide_p decide_n drain_p 0 sg13_lv_nmos w=2u l=0.13u
xlatchnn decide_n decide_p drain_n 0 sg13_lv_nmos w=2u l=0.13u
xlatchpp decide_p decide_n vdd_comparator vdd_comparator sg13_lv_pmos w=2u l=0.13u
xlatchpn decide_n decide_p vdd_comparator vdd_comparator sg13_lv_pmos w=2u l=0.13u

* reset of both node pairs
xresetp decide_p fire vdd_comparator vdd_comparator sg13_lv_pmos w=1u l=0.13u
xresetn decide_n fire vdd_comparator vdd_comparator sg13_lv_pmos w=1u l=0.13u
xresetdp drain_p fire vdd_comparator vdd_comparator sg13_lv_pmos w=1u l=0.13u
xresetdn drain_n fire vdd_comparator vdd_comparator sg13_lv_pmos w=1u l=0.13u

* decks ramp vdd from empty capacitors (uic) with clk high, so there is no
* operating point to solve and the clock generator's latch powers up as on silicon
.option reltol=1e-5

* the boosted nodes have no DC path, and at -40 C the solver stalls without a
* shunt; 1 Tohm moves a held value by 0.01 uV
.option rshunt=1e12
