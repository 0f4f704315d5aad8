* kvga_att
.subckt kvga_att IN OUT A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS

* input and output inductors
* These tune out the switch and pad capacitance at the two ports.
XLIN IN CIN kvga_ind l=146p
XLOUT COUT OUT kvga_ind l=146p

* line sections
XL1 T8 N1 kvga_ind l=218p
XL2 N1 N2 kvga_ind l=206p
XL3 N2 N3 kvga_ind l=184p
XL4 N3 N4 kvga_ind l=131p
XL5 N4 N5 kvga_ind l=217p
XL6 N5 T16 kvga_ind l=374p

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
XLA8 SA SB kvga_ind l=148p
.ends

.subckt kvga_arm16 A B VSS
* estimated leads, 30 um each
LLA A SA 15p
CLA A VSS 3f
LLB B SB 15p
CLB B VSS 3f
* 0.59 nH in all, under C R^2 because the drawn arm pins add their own lag
XLA16 SA SB kvga_ind l=557p
.ends
