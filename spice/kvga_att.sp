* kvga_att
.subckt kvga_att IN OUT A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS

* input and output inductors
* These tune out the switch and pad capacitance at the two ports.
XLIN IN LIN VSS kvga_ind l=141p
XLOUT LOUT OUT VSS kvga_ind l=114p

* line sections
* Each section is its spiral and the two leads to it. The spirals are sized for the
* line's section inductance less their leads' own.
XL1 L1A L1B VSS kvga_ind l=77p
XL2 L2A L2B VSS kvga_ind l=109p
XL3 L3A L3B VSS kvga_ind l=90p
XL4 L4A L4B VSS kvga_ind l=82p
XL5 L5A L5B VSS kvga_ind l=110p
XL6 L6A L6B VSS kvga_ind l=307p

* replica lines to kvga_ron, estimated
* The replica's source pin joins VSS at the core's edge, and the reference ground runs
* from that point to kvga_ron on TopMetal1, 10 um wide and 100 um long. Feed and sense
* reach the drain on lines of their own, 5 um wide and 100 um long.
RREPS VSS REPS 0.18
RREPF REPF REPFC 0.36
RREP REP REPC 0.36

* pi arm inductors
XARM8 M8A M8B VSS kvga_arm8
XARM16 M16A M16B VSS kvga_arm16

XCORE CIN COUT T8 N1 N2 N3 N4 N5 T16 M8A M8B M16A M16B A0 A1 A2 A3 A4 VG REPC REPFC VSS VDD VSS kvga_att_core

* lead estimates
* Lengths come from the floorplan of the spirals around the core's RF edge
* (scripts/floorplan.py): a row of line spirals above the edge, and a column beside
* each end of the core with the end section's spiral over the port spiral. Each lead
* is TopMetal2, 5 um wide, over the Metal1 ground plane, taken as 0.48 pH, 0.067 fF
* and 4 mohm a micron, with half its capacitance at each end.

* 119 um to XLIN
CWIN CIN VSS 4.0f
RWIN CIN WIN 0.48
LWIN WIN LIN 57p
CWINS LIN VSS 4.0f

* 150 um to XLOUT
CWOUT COUT VSS 5.0f
RWOUT COUT WOUT 0.60
LWOUT WOUT LOUT 72p
CWOUTS LOUT VSS 5.0f

* 78 and 109 um to XL1
CW1A T8 VSS 2.6f
RW1A T8 W1A 0.31
LW1A W1A L1A 38p
CW1AS L1A VSS 2.6f
CW1B N1 VSS 3.6f
RW1B N1 W1B 0.44
LW1B W1B L1B 52p
CW1BS L1B VSS 3.6f

* 109 and 101 um to XL2
CW2A N1 VSS 3.6f
RW2A N1 W2A 0.44
LW2A W2A L2A 52p
CW2AS L2A VSS 3.6f
CW2B N2 VSS 3.4f
RW2B N2 W2B 0.40
LW2B W2B L2B 48p
CW2BS L2B VSS 3.4f

* 56 and 49 um to XL3
CW3A N2 VSS 1.9f
RW3A N2 W3A 0.22
LW3A W3A L3A 27p
CW3AS L3A VSS 1.9f
CW3B N3 VSS 1.6f
RW3B N3 W3B 0.20
LW3B W3B L3B 24p
CW3BS L3B VSS 1.6f

* 44 and 52 um to XL4
CW4A N3 VSS 1.5f
RW4A N3 W4A 0.18
LW4A W4A L4A 21p
CW4AS L4A VSS 1.5f
CW4B N4 VSS 1.8f
RW4B N4 W4B 0.21
LW4B W4B L4B 25p
CW4BS L4B VSS 1.8f

* 96 and 106 um to XL5
CW5A N4 VSS 3.2f
RW5A N4 W5A 0.39
LW5A W5A L5A 46p
CW5AS L5A VSS 3.2f
CW5B N5 VSS 3.5f
RW5B N5 W5B 0.42
LW5B W5B L5B 51p
CW5BS L5B VSS 3.5f

* 144 and 95 um to XL6
CW6A N5 VSS 4.8f
RW6A N5 W6A 0.57
LW6A W6A L6A 69p
CW6AS L6A VSS 4.8f
CW6B T16 VSS 3.2f
RW6B T16 W6B 0.38
LW6B W6B L6B 46p
CW6BS L6B VSS 3.2f
.ends

* Inductor of each pi section's series arm, between its rppd and its held switch
* L near C R^2 cancels the lead of the bridge's off capacitance C across the arm R, so
* the tails need not. The inner node's own capacitance lags like C Ra Rb, and counts
* toward the same sum. The leads come from the same floorplan as the line's.
.subckt kvga_arm8 A B VSS
* 139 and 125 um of lead to its spiral
CWA A VSS 4.7f
RWA A WA 0.56
LWA WA SA 67p
CWAS SA VSS 4.7f
CWB B VSS 4.2f
RWB B WB 0.50
LWB WB SB 60p
CWBS SB VSS 4.2f
* 71 pH with 128 pH of leads, trimmed with the tails for a flat phase step at tt
XLA8 SA SB VSS kvga_ind l=71p
.ends

.subckt kvga_arm16 A B VSS
* 125 and 156 um of lead to its spiral
CWA A VSS 4.2f
RWA A WA 0.50
LWA WA SA 60p
CWAS SA VSS 4.2f
CWB B VSS 5.2f
RWB B WB 0.62
LWB WB SB 75p
CWBS SB VSS 5.2f
* 330 pH with 136 pH of leads, under C R^2 because the arm's inner node, its pins and
* leads lag like C Ra Rb
XLA16 SA SB VSS kvga_ind l=330p
.ends
