* kvga att: attenuation range of the attenuator between 50 ohm ports

.include $ROOT/benches/kvga_fixture.inc

* Enabled bias and gate supply, attenuator at the swept code
VEN EN 0 {vdig}
XREF EN IREF kvga_reference
XCODE A0 A1 A2 A3 A4 kvga_code code={code}
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
XBIAS IREF EN VBIAS IRON VCCP VDDP 0 kvga_bias
XRON IRON EN VG REP REPF REPS VDDP 0 kvga_ron
XATT RFIN RFOUT A0 A1 A2 A3 A4 VG REP REPF REPS VDDP 0 kvga_att
VP1 RFIN 0 DC 0 AC 1 portnum 1 z0 50
VP2 RFOUT 0 DC 0 AC 1 portnum 2 z0 50

.control
* Gain at code 0, then at code 31
alterparam code = 0
reset
sp lin 9 22.0g 23.6g
let gain_db = db(s_2_1)
alterparam code = 31
reset
sp lin 9 22.0g 23.6g
let gain_db = db(s_2_1)

* Take the least range over the band
let range_db = vecmin(sp1.gain_db - sp2.gain_db)
print range_db
.endc

.end
