* kvga powerdown: VCC and IREF current with EN low

.include $ROOT/benches/kvga_fixture.inc

* Disabled chain at code 31, RF ports terminated
VEN EN 0 0
XCODE A0 A1 A2 A3 A4 kvga_code code=31
XCH 0 RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

.option method=gear
.control
save vcc#branch v.xch.xref.vsense#branch
tran 10p 20n
meas tran vcc_current avg i(vcc) from=5n to=20n
meas tran iref_current avg i(v.xch.xref.vsense) from=5n to=20n
let icc_ua = 1e6 * (iref_current - vcc_current)
print icc_ua
.endc

.end
