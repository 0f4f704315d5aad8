* kvga_ind
.subckt kvga_ind A B G l=270p

* size of a two-turn octagon, 6 um TopMetal2 at 2 um
* The outer diameter follows the modified Wheeler fit of the floorplan within 2 um
* from 50 to 375 pH. The mean turn is 14 um inside it.
.param diameter={6.4u + 3.51u*sqrt(l/1p)}
.param trace={2*3.314*(diameter - 14u)}

* winding capacitance
* Adjacent turns couple along their 3 um sidewalls (0.054 fF/um at 2 um spacing),
* seen as a quarter because they sit half the terminal voltage apart. The underpass
* crosses both turns with 0.9 fF.
.param cwinding={0.054f*(trace/1u)/2/4 + 0.9f}

* substrate capacitance, 0.0045 fF/um2 of TopMetal2 with its fringe
.param csubstrate={0.0045f*(trace/1u)*6}

* series loss for Q of 15 at 22.8 GHz
RS A M {2*3.14159265*22.8e9*l/15}
LS M B {l}
CW A B {cwinding}
CSA A G {csubstrate/2}
CSB B G {csubstrate/2}
.ends
