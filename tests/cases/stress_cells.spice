* sampling half circuit
.subckt half in out vdd vss
xs in out gate vdd vss switch ; switch pair
cb gate vss 10f
.ends

.subckt switch a b g vdd vss
xm1 a g b vss sg13_lv_nmos w=1.0u
+ l=0.13u ng=1 $ sampling switch
* the pmos gate is driven from an internal node
xm2 b n a
+ vdd
+ sg13_lv_pmos w = 2.0u l = 0.13u
rn n g 1k
.ends
