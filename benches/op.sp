* kvga op: operating point of the enabled chain at code 0

.include $ROOT/benches/kvga_fixture.inc

* Enabled chain at code 0, RF ports terminated
VEN EN 0 {vdig}
XCODE A0 A1 A2 A3 A4 kvga_code code=0
XCH 0 RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

.control
op

* stage and reference currents
let q1_ma = 1e3 * @q.xch.xdut.xamp.xq1.qnpn13g2[ic]
let q2_ma = 1e3 * @q.xch.xdut.xamp.xq2.qnpn13g2[ic]
let reference_ma = 1e3 * @q.xch.xdut.xbias.xqref.qnpn13g2[ic]
let iron_ua = 1e6 * @n.xch.xdut.xbias.xmnrc.nsg13_lv_nmos[ids]
let icc_ma = -1e3 * i(vcc)

* headroom of the stage mirror output
let headroom_mv = 1e3 * (v(vcc) - v(xch.xdut.vbias))

* gate level and replica on-resistance, 8 um wide
* The replica current is summed from the loop's side (cascoded feed plus the reference
* divider), because the drawn core gives the replica no stable device name. The drop is
* taken at the core's drain pin against its source pin, which the level above ties to VSS.
let vg_v = v(xch.xdut.vg)
let rep_mv = 1e3 * v(xch.xdut.xatt.repc)
let feed_a = @n.xch.xdut.xron.xmprc.nsg13_lv_pmos[ids]
let divider_a = (v(xch.xdut.xron.p) - v(xch.xdut.rep)) / @n.xch.xdut.xron.xr1.nr1[r_dc]
let ron_ohm_um = 8 * v(xch.xdut.xatt.repc) / (feed_a + divider_a)

print q1_ma q2_ma reference_ma iron_ua icc_ma headroom_mv vg_v rep_mv ron_ohm_um
.endc

.end
