* two-finger switch, a single inverter device and a floating poly stub
.subckt kvga_att_core_flat A0 A1 A2 A3 A4 REP REPF REPS IN T8 M8A M8B T16 OUT M16A M16B N1 N2 N3 N4 N5 VSS VG VDD
X0 T8 a_10_20# IN VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u
X1 IN a_10_20# T8 VSS sg13_lv_nmos ad=0.5p pd=2.8u as=0.6p ps=3u
+ w=2u l=0.13u
X2 VDD A0 a_30_40# VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 T8 VSS cap_cmim l=2u w=2u
C0 IN a_50_60# 0.25f
C1 T8 VSS 1.5f $ **FLOATING
C2 OUT VSS 0
.ends
