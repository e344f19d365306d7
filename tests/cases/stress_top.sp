overstress scan case
.include stress_cells.spice
.param vsupply=1.2
vdd vdd 0 {vsupply}
x1 inp outp vdd 0 half
x2 inn outn vdd 0
+ half
.control
tran 1n 10n
.endc
.end
