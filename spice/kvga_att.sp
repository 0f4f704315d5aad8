* kvga_att
.subckt kvga_att IN OUT A0 A1 A2 A3 A4 VG REP VDD VSS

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

XCORE CIN COUT T8 N1 N2 N3 N4 N5 T16 A0 A1 A2 A3 A4 VG REP VDD VSS kvga_att_core
.ends
