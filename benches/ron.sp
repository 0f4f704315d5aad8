* kvga ron: loop gain of the constant-Ron loop by double injection at VG

.include $ROOT/benches/kvga_fixture.inc

* Enabled bias, loop and attenuator at a code set by the sweep
VEN EN 0 {vdig}
XREF EN IREF kvga_reference
XCODE A0 A1 A2 A3 A4 kvga_code code={code}
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
XBIAS IREF EN VBIAS IRON VCCP VDDP 0 kvga_bias
XRON IRON EN VGR REP REPF REPS VDDP 0 kvga_ron
XATT ATTIN ATTOUT A0 A1 A2 A3 A4 VGA REP REPF REPS VDDP 0 kvga_att
RIN ATTIN 0 50
ROUT ATTOUT 0 50

* Voltage and current injection at VG, between kvga_ron and kvga_att
VINJ VGA VGR DC 0 AC 1
IINJ 0 VGA DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
foreach state 0 31
  alterparam code = $state
  reset
  ac dec 20 10 100g
  wrdata ron_{$state}_voltage.txt v(vga) v(vgr)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 100g
  wrdata ron_{$state}_current.txt i(vinj)
end
.endc

.end
