* kvga section: the two pi sections alone, between 50 ohm ports at the core's pins

.include $ROOT/benches/kvga_fixture.inc

* Enabled bias and gate supply, line bits off, pi bits at the swept state
VEN EN 0 {vdig}
XREF EN IREF kvga_reference
XCODE A0 A1 A2 A3 A4 kvga_code code={code}
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
XBIAS IREF EN VBIAS IRON VCCP VDDP 0 kvga_bias
XRON IRON EN VG REP REPF REPS VDDP 0 kvga_ron
XARM8 M8A M8B 0 kvga_arm8
XARM16 M16A M16B 0 kvga_arm16
XCORE IN OUT T8 N1 N2 N3 N4 N5 T16 M8A M8B M16A M16B A0 A1 A2 A3 A4 VG REPC REPFC 0 VDDP 0 kvga_att_core

* Replica lines as kvga_att carries them
RREPS 0 REPS 0.18
RREPF REPF REPFC 0.36
RREP REP REPC 0.36

* Return the line nodes, which lose their inductors here
* These only keep the off legs' drains at DC, and are open at the band.
RN1 N1 0 1meg
RN2 N2 0 1meg
RN3 N3 0 1meg
RN4 N4 0 1meg
RN5 N5 0 1meg

* Ports 1 and 2 across the 8 dB section, 3 and 4 across the 16 dB section
VP1 IN 0 DC 0 AC 1 portnum 1 z0 50
VP2 T8 0 DC 0 AC 1 portnum 2 z0 50
VP3 T16 0 DC 0 AC 1 portnum 3 z0 50
VP4 OUT 0 DC 0 AC 1 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* Sweep the reference state (code 0), then both pi bits set (code 24)
alterparam code = 0
reset
sp lin 9 22.0g 23.6g
wrdata section_reference.txt s_1_1 s_2_1 s_2_2 s_3_3 s_4_3 s_4_4
alterparam code = 24
reset
sp lin 9 22.0g 23.6g
wrdata section_attenuating.txt s_1_1 s_2_1 s_2_2 s_3_3 s_4_3 s_4_4
.endc

.end
