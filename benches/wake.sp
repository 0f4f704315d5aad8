* kvga wake: enable edge to a settled 22.8 GHz output at codes 0 and 31

.include $ROOT/benches/kvga_fixture.inc

* Enable edge at 0.95 ns, so the settled window ends within the run
VEN EN 0 PWL(0 0 0.95n 0 1n {vdig})

* 22.8 GHz at -30 dBm available behind each 50 ohm source resistance
VRF RFSOURCE 0 SIN(0 20m 22.8g)

* Channel 0 at code 0 with its supply currents sensed, channel 1 at code 31
VSENSEC VCC VCC0 0
VSENSED VDD VDD0 0
XCH0 RFSOURCE RFOUT0 A00 A01 A02 A03 A04 EN VCC0 VDD0 kvga_channel
XCH1 RFSOURCE RFOUT1 A10 A11 A12 A13 A14 EN VCC VDD kvga_channel

* Sequencer with hold 0, both codes latched at the first clock edge
VFRAME FRAME 0 PWL(0 0 0.5n 0 0.55n {vdig} 4.5n {vdig} 4.55n 0)
XCODE0 K00 K01 K02 K03 K04 kvga_code code=0
XCODE1 K10 K11 K12 K13 K14 kvga_code code=31
XSEQ EN FRAME K00 K01 K02 K03 K04 A00 A01 A02 A03 A04
+ EN FRAME K10 K11 K12 K13 K14 A10 A11 A12 A13 A14 kvga_sequencer hold=0

.option method=gear
.control
* Keep trtol at its default, because ngspice cuts it to 1 for any XSPICE
* device, which doubles the steps although the bridges only set breakpoints
set xtrtol=7
save en rfout0 rfout1 vsensec#branch vsensed#branch
tran 2p 151n 0 2p
meas tran icc avg i(vsensec) from=131n to=151n
meas tran idd avg i(vsensed) from=131n to=151n
let icc_ma = 1e3 * (icc + idd)
print icc_ma
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(rfout0) v(rfout1)
.endc

.end
