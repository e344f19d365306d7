sampled noise in track, fine mode
.include cells/peptrack_core.spice
.include cells/peptrack_noc.spice
.param period=25n speed=0

* clock held high: track
vdd vdd 0 {vdd}
vsp source_p 0 dc 0.6 ac 1
vsn source_n 0 dc 0.6 ac 1
.include benches/fixture.spice
btemperature temperature 0 v = temper

* the cell's blocks at this level, so that probes reach inside an extracted core
xp vinp outp phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xn vinn outn phi1 phi1_n phi2 spd 0 vdd 0 peptrack_core
xclock clk phi1 phi1_n phi2 vdd 0 peptrack_noc

* the boosted nodes have no DC path in track
.nodeset v(xp.xboot.ct)={vdd} v(xn.xboot.ct)={vdd}
.nodeset v(xp.gate)={vdd} v(xn.gate)={vdd}
.nodeset v(xp.xboot.cb)=0.6 v(xn.xboot.cb)=0.6
.nodeset v(xp.xboot.g7)=0.6 v(xn.xboot.g7)=0.6

* the held value is the top plate less the mean of the four bottom plates,
* which stay on vss in hold; one unit alone would show kT over 250 fF
bbottom_p bottom_p 0 v = (v(xp.xbank.b0) + v(xp.xbank.b1) + v(xp.xbank.b2) + v(xp.xbank.b3)) / 4
bbottom_n bottom_n 0 v = (v(xn.xbank.b0) + v(xn.xbank.b1) + v(xn.xbank.b2) + v(xn.xbank.b3)) / 4

* a differential current into the held nodes, open but in the admittance run
iheld outn outp dc 0 ac 1

.control
op
let vgs_switch_v = v(xp.gate) - v(vinp)
let kelvin = v(temperature) + 273.15
set kelvin = "$&kelvin"
let supply = v(vdd)
set supply = "$&supply"
print vgs_switch_v

* each bank, to three upper limits
foreach limit 20g 100g 1000g
  noise v(outp, bottom_p) vsp dec 20 1k $limit
  let side_p = onoise_total
  set side_p = "$&side_p"
  noise v(outn, bottom_n) vsn dec 20 1k $limit
  let noise_{$limit}_uv = sqrt($side_p^2 + onoise_total^2) * 1e6
  print noise_{$limit}_uv
  let total = noise_{$limit}_uv
  set noise_$limit = "$&total"
end

* held capacitance in hold from the admittance at 10 MHz, every element of the
* netlist included: 1/Cp + 1/Cn = 2 pi f |v(outp) - v(outn)| for 1 A
alter @vclk[pulse] = [ 0 $supply 1 50p 50p 1 2 ]
* the hold-state operating point fell back to a transient one at ss and 85 C
* under the fixture's 1e-5; the admittance moved by 1e-5 of itself with 1e-4
option reltol=1e-4
ac lin 1 10meg 10meg
let inverse = real(2 * pi * 10e6 * mag(v(outp) - v(outn)))
let held_pf = 2e12 / inverse
let ktc_uv = sqrt(1.380649e-23 * $kelvin * inverse) * 1e6
print held_pf ktc_uv
let noise_uv = max($noise_100g, ktc_uv)
print noise_uv
.endc
.end
