.subckt peptrack vinp vinn outp outn clk spd vdd vss
xp vinp outp phi1 phi1_n phi2 spd vss vdd vss peptrack_core
xn vinn outn phi1 phi1_n phi2 spd vss vdd vss peptrack_core
xclock clk phi1 phi1_n phi2 vdd vss peptrack_noc
.ends peptrack
