* kvga_att
.subckt kvga_att IN OUT A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS

* input and output inductors
* These tune out the switch and pad capacitance at the two ports.
XLIN IN LIN VSS kvga_ind l=129p
XLOUT LOUT OUT VSS kvga_ind l=129p

* line sections
* Each section is its spiral and the two leads to it. The spirals are sized for the
* line's section inductance less their leads' own.
XL1 L1A L1B VSS kvga_ind l=52p
XL2 L2A L2B VSS kvga_ind l=84p
XL3 L3A L3B VSS kvga_ind l=112p
XL4 L4A L4B VSS kvga_ind l=103p
XL5 L5A L5B VSS kvga_ind l=134p
XL6 L6A L6B VSS kvga_ind l=231p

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
* (scripts/floorplan.py): one row of line spirals above the edge, the port spirals
* beside the core. Each lead is TopMetal2, 5 um wide, over the Metal1 ground plane,
* taken as 0.48 pH, 0.067 fF and 4 mohm a micron, with half its capacitance at each end.
* 35 um to each port spiral
CWIN CIN VSS 1.2f
RWIN CIN WIN 0.14
LWIN WIN LIN 17p
CWINS LIN VSS 1.2f
CWOUT COUT VSS 1.2f
RWOUT COUT WOUT 0.14
LWOUT WOUT LOUT 17p
CWOUTS LOUT VSS 1.2f

* 174 and 171 um to XL1
CW1A T8 VSS 5.8f
RW1A T8 W1A 0.70
LW1A W1A L1A 84p
CW1AS L1A VSS 5.8f
CW1B N1 VSS 5.7f
RW1B N1 W1B 0.69
LW1B W1B L1B 82p
CW1BS L1B VSS 5.7f

* 129 and 123 um to XL2
CW2A N1 VSS 4.3f
RW2A N1 W2A 0.52
LW2A W2A L2A 62p
CW2AS L2A VSS 4.3f
CW2B N2 VSS 4.1f
RW2B N2 W2B 0.49
LW2B W2B L2B 59p
CW2BS L2B VSS 4.1f

* 78 and 70 um to XL3
CW3A N2 VSS 2.6f
RW3A N2 W3A 0.31
LW3A W3A L3A 38p
CW3AS L3A VSS 2.6f
CW3B N3 VSS 2.3f
RW3B N3 W3B 0.28
LW3B W3B L3B 34p
CW3BS L3B VSS 2.3f

* 25 and 35 um to XL4
CW4A N3 VSS 0.9f
RW4A N3 W4A 0.10
LW4A W4A L4A 12p
CW4AS L4A VSS 0.9f
CW4B N4 VSS 1.2f
RW4B N4 W4B 0.14
LW4B W4B L4B 17p
CW4BS L4B VSS 1.2f

* 81 and 92 um to XL5
CW5A N4 VSS 2.7f
RW5A N4 W5A 0.32
LW5A W5A L5A 39p
CW5AS L5A VSS 2.7f
CW5B N5 VSS 3.1f
RW5B N5 W5B 0.37
LW5B W5B L5B 44p
CW5BS L5B VSS 3.1f

* 143 and 156 um to XL6
CW6A N5 VSS 4.8f
RW6A N5 W6A 0.57
LW6A W6A L6A 69p
CW6AS L6A VSS 4.8f
CW6B T16 VSS 5.2f
RW6B T16 W6B 0.63
LW6B W6B L6B 75p
CW6BS L6B VSS 5.2f
.ends

* Inductor of each pi section's series arm, between its rppd and its held switch
* L near C R^2 cancels the lead of the bridge's off capacitance C across the arm R, so
* the tails need not. The inner node's own capacitance lags like C Ra Rb, and counts
* toward the same sum. Each lead to its spiral is an estimated wire load.
.subckt kvga_arm8 A B VSS
* estimated leads, 20 um each
LLA A SA 10p
CLA A VSS 2f
LLB B SB 10p
CLB B VSS 2f
* trimmed with the tails on the drawn core, step 0 deg at tt
XLA8 SA SB VSS kvga_ind l=148p
.ends

.subckt kvga_arm16 A B VSS
* estimated leads, 30 um each
LLA A SA 15p
CLA A VSS 3f
LLB B SB 15p
CLB B VSS 3f
* 0.59 nH in all, under C R^2 because the drawn arm pins add their own lag
XLA16 SA SB VSS kvga_ind l=557p
.ends
