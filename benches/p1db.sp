* kvga p1db: output compression at 22.8 GHz and code 0, one transient a power

.include $ROOT/benches/kvga_fixture.inc

* Available input power in dBm, set by the sweep down from 0 dBm
.param pin_dbm=-30

* Enabled chain at code 0
VEN EN 0 {vdig}
XCODE A0 A1 A2 A3 A4 kvga_code code=0
VRF RFSOURCE 0 SIN(0 {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))} 22.8g)
XCH RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

* Trapezoidal at 1 ps, because gear warps the carrier's reactances
.option method=trap
.control
set wr_singlescale
set wr_vecnames
* Step from the -40 dBm reference to -14 dBm, past the compression at every corner
compose below values 40 26 23 20 18 16 14
let index = 0
while index < length(below)
  let level = -below[index]
  alterparam pin_dbm = $&level
  reset
  save rfsource rfout
  tran 1p 6n 0 1p
  wrdata p1db_{$&index}.txt v(rfsource) v(rfout)
  let index = index + 1
end
.endc

.end
