.include peptrack_boot.spice
.include peptrack_switch.spice
.include peptrack_bank.spice

.subckt peptrack_core vin top phi1 phi1_n phi2 spd ref vdd vss
xboot vin gate phi1 phi1_n phi2 vdd vss peptrack_boot
xswitch vin top gate vss peptrack_switch
xbank top spd ref vdd vss peptrack_bank
.ends peptrack_core
