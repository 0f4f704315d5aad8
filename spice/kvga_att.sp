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

XCORE CIN COUT T8 N1 N2 N3 N4 N5 T16 A0 A1 A2 A3 A4 VG REPC REPFC VSS VDD VSS kvga_att_core
.ends
