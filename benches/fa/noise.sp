buffered cell, sampled and hold-phase noise, fine mode
.param speed=0
.param hold_vgs={0.9*vdd}

* static hold from bench phases, bottom switches open
vdd vdd 0 {vdd}
vsp source_p 0 dc 0.6 ac 1
vsn source_n 0 dc 0.6
vclk clock_source 0 0
.include benches/fa/fixture.spice
btemperature temperature 0 v = temper
vphi1e phi1e 0 0
vphi1 phi1 0 0
vphi1_n phi1_n 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2_n phi2_n 0 0

* blocks wired as in peptrack_fa
xp vinp ap phi1 phi1_n phi2 spd xp vdd 0 peptrack_core
xn vinn an phi1 phi1_n phi2 spd xn vdd 0 peptrack_core
xbottomp xp phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xbottomn xn phi1e vcmx 0 sg13_lv_nmos w=20u l=0.13u ng=4
xflipp outp ap phi2 phi2_n phi1 vdd 0 peptrack_flip
xflipn outn an phi2 phi2_n phi1 vdd 0 peptrack_flip
xresetp vcmr outp phi1 phi1_n phi2 track_gate vdd 0 peptrack_reset
xresetn vcmr outn phi1 phi1_n phi2 track_gate_n vdd 0 peptrack_reset
xamp xn xp outp outn vcmo ibias track_gate spd vdd 0 peptrack_ota
xbias ibias vcmx vcmo vcmr ready spd vdd 0 peptrack_bias

* wire estimates of peptrack_fa
xcwxp xp 0 cparasitic c=10f
xcwxn xn 0 cparasitic c=10f
xcwap ap 0 cparasitic c=5f
xcwan an 0 cparasitic c=5f
xcwop outp 0 cparasitic c=10f
xcwon outn 0 cparasitic c=10f
xcwcx vcmx 0 cparasitic c=10f
xcwco vcmo 0 cparasitic c=10f

* an operating point cannot boost the flip switches, so their gate nodes ride on the
* outputs at the hold VGS (about 0.91 vdd at tt in the settling transient)
vholdp xflipp.gate outp {hold_vgs}
vholdn xflipn.gate outn {hold_vgs}

* DC path for the held charge on x, noiseless. The gate current of the bank's unit switches
* (about 1.8 nA into each x at ff, 85 C) lifts x by up to 0.28 V through 1 Gohm; 10 Mohm keeps
* x within 20 mV of vcmx and puts its pole near 13 kHz, far below the band.
rdcp xp vcmx 10meg noisy=0
rdcn xn vcmx 10meg noisy=0

* three fine-mode cores with their switches open give the bank's capacitance C and the
* parasitics of its top plate and of its bottom-plate return: from the top, from ref, and
* from both tied
xseen_top 0 seen_top 0 vdd 0 spd 0 vdd 0 peptrack_core
xseen_ref 0 0 0 vdd 0 spd seen_ref vdd 0 peptrack_core
xseen_both 0 seen_both 0 vdd 0 spd seen_both vdd 0 peptrack_core
itop 0 seen_top dc 0 ac 1
iref 0 seen_ref dc 0 ac 1
iboth 0 seen_both dc 0 ac 1
rtop seen_top 0 1g noisy=0
rref seen_ref 0 1g noisy=0
rboth seen_both 0 1g noisy=0

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_diff_mv = (v(outp) - v(outn)) * 1e3
let vcmo_v = v(vcmo)
let x_cm_v = (v(xp) + v(xn)) / 2
let vcmx_v = v(vcmx)
let flip_vgs_v = v(xflipp.gate) - v(outp)
print out_cm_v out_diff_mv vcmo_v x_cm_v vcmx_v flip_vgs_v
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
let op_good = abs(out_cm_v - vcmo_v) lt 0.05 and abs(x_cm_v - vcmx_v) lt 0.05 and abs(out_diff_mv) lt 10
set op_good = "$&op_good"

* capacitances at 10 MHz
* a side holds the charge of C and of the bottom-plate parasitic, read out through C:
* kT (C + Cx) / C^2, with Cx the core's own share of x alone
ac lin 1 10meg 10meg
let c_top = 1e12 / (2 * pi * 10e6 * mag(v(seen_top)))
let c_ref = 1e12 / (2 * pi * 10e6 * mag(v(seen_ref)))
let c_both = 1e12 / (2 * pi * 10e6 * mag(v(seen_both)))
let bank_pf = (c_top + c_ref - c_both) / 2
let x_core_pf = c_ref - bank_pf
let ktc_uv = sqrt(2 * 1.380649e-23 * $kelvin * (bank_pf + x_core_pf) / (bank_pf * 1e-12) / bank_pf) * 1e6
print x_core_pf
print bank_pf ktc_uv
set ktc = "$&ktc_uv"

* amplifier noise in hold
* no figure when the hold operating point is off, because the estimate would mean nothing
if $op_good
  noise v(outp, outn) vsp dec 20 1meg 100g
  let amp_uv = onoise_total * 1e6
  let noise_uv = sqrt($ktc^2 + amp_uv^2)
  print amp_uv noise_uv
else
  echo hold operating point off: outputs or x more than 50 mV from vcmo or vcmx
end
.endc
.end
