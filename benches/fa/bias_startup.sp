peptrack_bias start-up from a slow supply ramp

* two copies of the block in one transient, fine mode
* xramp's supply starts at 0 V, so every one of its capacitors starts empty.
* xbias starts at its working point: the initial solution holds the .ic nodes,
* so it cannot land in the zero-current state, and releases them at t = 0.
* uic would leave the transistor models' internal nodes at 0 V, and its first
* step throws nbias and pgate above vdd.
vramp ramp 0 pwl(0 0 10u {vdd})
vhold hold 0 {vdd}

xramp ibias_ramp vcmx_ramp vcmo_ramp vcmr_ramp ready_ramp 0 ramp 0 peptrack_bias
vsense_ramp ibias_ramp load_ramp 0
xload_ramp load_ramp load_ramp 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

xbias ibias vcmx vcmo vcmr ready 0 hold 0 peptrack_bias
vsense ibias load 0
xload load load 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* working point at tt
.ic v(xbias.nbias)=0.41 v(xbias.pgate)={vdd-0.5} v(xbias.src)=0.09 v(xbias.kick)=0.01

.option reltol=1e-5 method=gear

.control
tran 10n 20u

meas tran current_ramp find i(vsense_ramp) at=20u
meas tran current_held find i(vsense) at=20u
let bias_error_pct = 100*abs(current_ramp - current_held)/abs(current_held)
print bias_error_pct
.endc

.end
