* kvga switch: on-resistance and off-capacitance of the attenuator's unit switch

.include $ROOT/benches/kvga_fixture.inc

* Enabled chain at code 0, for the VG level that kvga_ron holds
VEN EN 0 {vdig}
XCODE A0 A1 A2 A3 A4 kvga_code code=0
XCH 0 RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

* Ten 2 um fingers, gates fed through 5 kohm as in the core, body and DC levels at VSS
.param fingers=10
EGATE GATEON 0 xch.xdut.vg 0 1
RGON GATEON GON 5k
XSON DON GON SON 0 sg13_lv_nmos w={2u*fingers} l=0.13u ng={fingers}
VDON DON 0 DC 0 AC 1
VSON SON 0 DC 0
RGOFF 0 GOFF 5k
XSOFF DOFF GOFF SOFF 0 sg13_lv_nmos w={2u*fingers} l=0.13u ng={fingers}
VDOFF DOFF 0 DC 0 AC 1
VSOFF SOFF 0 DC 0

.control
op
let vg_v = v(xch.xdut.vg)
print vg_v
set wr_singlescale
set wr_vecnames

* Through admittance at 1 MHz for Ron, then at the band centre for Coff
ac lin 1 1meg 1meg
wrdata switch_on.txt i(vson) i(vsoff)
ac lin 1 22.8g 22.8g
wrdata switch_off.txt i(vson) i(vsoff)
.endc

.end
