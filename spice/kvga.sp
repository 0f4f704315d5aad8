* kvga
.subckt kvga RFIN RFOUT A0 A1 A2 A3 A4 EN IREF VCC VDD VSS

* input inductor and stage loads
XLIN RFIN IN VSS kvga_ind l=365p
XL1 VCC1 C1 VSS kvga_ind l=310p
XL2 VCC2 C2 VSS kvga_ind l=360p

* bias and gain stages
XBIAS IREF EN VBIAS IRON VCC VDD VSS kvga_bias
XAMP IN C1 C2 AOUT VBIAS VCC1 VCC2 VCC VSS kvga_amp

* constant-Ron gate supply and attenuator
XRON IRON EN VG REP REPF REPS VDD VSS kvga_ron
XATT AOUT RFOUT A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS kvga_att
.ends
