* two levels with a parameter, for the area and netlist tests

.subckt leaf a y vdd vss nf=1
Nn y a vss vss nmos_lvt l=20n nfin={nf}
Np y a vdd vdd pmos_lvt l=40n nfin=3
Rload y vss {500*rscale}
Cw_y y vss {cwire}
.ends leaf

.subckt top a y vdd vss
xone a mid vdd vss leaf nf=6
xtwo mid y vdd vss leaf
Cbig y vss {10f*cscale}
.ends top
