* 50 ohm differential source and clock resistance, as for the direct cell; the deck
* gives clock_source, running or stopped
rclk clock_source clk 50
rinp source_p vinp 25
rinn source_n vinn 25
vspd spd 0 {speed*vdd}

* pipeline stage: 0.5 pF and two comparator input devices a side, always connected
xstagep outp 0 cap_cmim w=18.25u l=18.25u
xstagen outn 0 cap_cmim w=18.25u l=18.25u
xcomparatorp1 0 outp 0 0 sg13_lv_nmos w=4u l=0.13u
xcomparatorp2 0 outp 0 0 sg13_lv_nmos w=4u l=0.13u
xcomparatorn1 0 outn 0 0 sg13_lv_nmos w=4u l=0.13u
xcomparatorn2 0 outn 0 0 sg13_lv_nmos w=4u l=0.13u

* decks ramp vdd from empty capacitors (uic) with clk high, so no operating point is solved
* reltol 1e-4 moves the settling figures by under 0.002% of full scale against 1e-5, at 0.6 of the time
.option reltol=1e-4

* boosted nodes have no DC path; the solver stalls at -40 C without a shunt
.option rshunt=1e12
