* clock and 50 ohm differential source
vclk clock_source 0 pulse({vdd} 0 {period/2} 50p 50p {period/2-50p} {period})
rclk clock_source clk 50
rinp source_p vinp 25
rinn source_n vinn 25
vspd spd 0 {speed*vdd}

xdut vinp vinn outp outn clk spd vdd 0 peptrack

* comparator input pair, on its own supply
vcomparator vdd_comparator 0 1.2
xloadp drain_p outp tail 0 sg13_lv_nmos w=4u l=0.13u
xloadn drain_n outn tail 0 sg13_lv_nmos w=4u l=0.13u
xmirrorp drain_p drain_p vdd_comparator vdd_comparator sg13_lv_pmos w=2u l=0.13u
xmirrorn drain_n drain_n vdd_comparator vdd_comparator sg13_lv_pmos w=2u l=0.13u
xtail tail bias 0 0 sg13_lv_nmos w=2u l=0.5u
vbias bias 0 0.5

* operating point: the boosted nodes have no DC path, and at -40 C the
* solver finds no point without a shunt; 1 Tohm moves a held value by 0.01 uV
.option rshunt=1e12 reltol=1e-4
.nodeset v(xdut.xp.xboot.ct)={vdd} v(xdut.xn.xboot.ct)={vdd}
.nodeset v(xdut.xp.gate)={vdd} v(xdut.xn.gate)={vdd}
.nodeset v(xdut.xp.xboot.cb)=0.6 v(xdut.xn.xboot.cb)=0.6
.nodeset v(xdut.xp.xboot.g7)=0.6 v(xdut.xn.xboot.g7)=0.6
