* kvga_att
.subckt kvga_att IN OUT A0 A1 A2 A3 A4 VG REP VDD VSS

* input and output inductors
* These tune out the switch and pad capacitance at the two ports.
XLIN IN LIN VSS kvga_ind l=137p
XLOUT LOUT OUT VSS kvga_ind l=110p

* line sections
* Each section is its spiral and the two leads to it. The spirals are sized for the
* line's section inductance less their leads' own.
XL1 L1A L1B VSS kvga_ind l=70p
XL2 L2A L2B VSS kvga_ind l=109p
XL3 L3A L3B VSS kvga_ind l=111p
XL4 L4A L4B VSS kvga_ind l=86p
XL5 L5A L5B VSS kvga_ind l=106p
XL6 L6A L6B VSS kvga_ind l=310p

XCORE CIN COUT T8 N1 N2 N3 N4 N5 T16 A0 A1 A2 A3 A4 VG REP VDD VSS kvga_att_core

* lead estimates
* Lengths come from the floorplan of the spirals around the core's RF edge
* (scripts/floorplan.py): a row of line spirals above the edge, and a column beside
* each end of the core with the end section's spiral over the port spiral. Each lead
* is TopMetal2, 5 um wide, over the Metal1 ground plane, taken as 0.48 pH, 0.067 fF
* and 4 mohm a micron, with half its capacitance at each end.

* 118 um to XLIN
CWIN CIN VSS 3.9f
RWIN CIN WIN 0.47
LWIN WIN LIN 57p
CWINS LIN VSS 3.9f

* 148 um to XLOUT
CWOUT COUT VSS 4.9f
RWOUT COUT WOUT 0.59
LWOUT WOUT LOUT 71p
CWOUTS LOUT VSS 4.9f

* 78 and 108 um to XL1
CW1A T8 VSS 2.6f
RW1A T8 W1A 0.31
LW1A W1A L1A 37p
CW1AS L1A VSS 2.6f
CW1B N1 VSS 3.6f
RW1B N1 W1B 0.43
LW1B W1B L1B 52p
CW1BS L1B VSS 3.6f

* 109 and 101 um to XL2
CW2A N1 VSS 3.7f
RW2A N1 W2A 0.44
LW2A W2A L2A 52p
CW2AS L2A VSS 3.7f
CW2B N2 VSS 3.4f
RW2B N2 W2B 0.40
LW2B W2B L2B 48p
CW2BS L2B VSS 3.4f

* 55 and 47 um to XL3
CW3A N2 VSS 1.9f
RW3A N2 W3A 0.22
LW3A W3A L3A 27p
CW3AS L3A VSS 1.9f
CW3B N3 VSS 1.6f
RW3B N3 W3B 0.19
LW3B W3B L3B 23p
CW3BS L3B VSS 1.6f

* 48 and 56 um to XL4
CW4A N3 VSS 1.6f
RW4A N3 W4A 0.19
LW4A W4A L4A 23p
CW4AS L4A VSS 1.6f
CW4B N4 VSS 1.9f
RW4B N4 W4B 0.22
LW4B W4B L4B 27p
CW4BS L4B VSS 1.9f

* 100 and 110 um to XL5
CW5A N4 VSS 3.4f
RW5A N4 W5A 0.40
LW5A W5A L5A 48p
CW5AS L5A VSS 3.4f
CW5B N5 VSS 3.7f
RW5B N5 W5B 0.44
LW5B W5B L5B 53p
CW5BS L5B VSS 3.7f

* 142 and 93 um to XL6
CW6A N5 VSS 4.7f
RW6A N5 W6A 0.57
LW6A W6A L6A 68p
CW6AS L6A VSS 4.7f
CW6B T16 VSS 3.1f
RW6B T16 W6B 0.37
LW6B W6B L6B 44p
CW6BS L6B VSS 3.1f
.ends
