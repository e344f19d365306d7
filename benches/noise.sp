sampled noise in track, fine mode
.include cells/peptrack.spice
.param period=25n speed=0

* clock held high: track
vdd vdd 0 {vdd}
vsp source_p 0 dc 0.6 ac 1
vsn source_n 0 dc 0.6 ac 1
.include benches/fixture.spice
btemperature temperature 0 v = temper

* the held value is the top plate less the mean of the four bottom plates,
* which stay on vss in hold; one unit alone would show kT over 250 fF
bbottom_p bottom_p 0 v = (v(xdut.xp.xbank.b0) + v(xdut.xp.xbank.b1) + v(xdut.xp.xbank.b2) + v(xdut.xp.xbank.b3)) / 4
bbottom_n bottom_n 0 v = (v(xdut.xn.xbank.b0) + v(xdut.xn.xbank.b1) + v(xdut.xn.xbank.b2) + v(xdut.xn.xbank.b3)) / 4

.control
op
let vgs_switch_v = v(xdut.xp.gate) - v(vinp)
let kelvin = v(temperature) + 273.15
print vgs_switch_v

* bank capacitance at the corner, every unit to the top plate in fine mode
let bank_p = @c.xdut.xp.xbank.xc0.c1[capacitance] + @c.xdut.xp.xbank.xc1.c1[capacitance] + @c.xdut.xp.xbank.xc2.c1[capacitance] + @c.xdut.xp.xbank.xc3.c1[capacitance]
let bank_n = @c.xdut.xn.xbank.xc0.c1[capacitance] + @c.xdut.xn.xbank.xc1.c1[capacitance] + @c.xdut.xn.xbank.xc2.c1[capacitance] + @c.xdut.xn.xbank.xc3.c1[capacitance]
let bank_pf = bank_p * 1e12
let ktc_uv = sqrt(1.380649e-23 * kelvin * (1 / bank_p + 1 / bank_n)) * 1e6
print bank_pf ktc_uv
set ktc = "$&ktc_uv"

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
let noise_uv = max($noise_100g, $ktc)
print noise_uv
.endc
.end
