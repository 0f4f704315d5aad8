* kvga function: hold, release and code walk through the wake sequencer

.include $ROOT/benches/kvga_fixture.inc

* Enable edge at 1 ns
VEN EN 0 PWL(0 0 1n 0 1.05n {vdig})

* 22.8 GHz at -30 dBm available
VRF RFSOURCE 0 SIN(0 20m 22.8g)
XCH RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

* Frame at the 2.5 ns edge latches code 0, then one at every edge from
* 137.5 to 162.5 ns walks codes 1, 2, 4, 8, 16 and 31
VFRAME FRAME 0 PWL(0 0 0.5n 0 0.55n {vdig} 4.5n {vdig} 4.55n 0 135n 0 135.05n {vdig} 165n {vdig} 165.05n 0)
VK0 K0 0 PWL(0 0 135n 0 135.05n {vdig} 140n {vdig} 140.05n 0 160n 0 160.05n {vdig})
VK1 K1 0 PWL(0 0 140n 0 140.05n {vdig} 145n {vdig} 145.05n 0 160n 0 160.05n {vdig})
VK2 K2 0 PWL(0 0 145n 0 145.05n {vdig} 150n {vdig} 150.05n 0 160n 0 160.05n {vdig})
VK3 K3 0 PWL(0 0 150n 0 150.05n {vdig} 155n {vdig} 155.05n 0 160n 0 160.05n {vdig})
VK4 K4 0 PWL(0 0 155n 0 155.05n {vdig})

* Sequencer with hold 24, second channel unused
XSEQ EN FRAME K0 K1 K2 K3 K4 A0 A1 A2 A3 A4
+ 0 0 0 0 0 0 0 SPARE0 SPARE1 SPARE2 SPARE3 SPARE4 kvga_sequencer hold=24

.option method=gear
.control
* Keep trtol at its default, because ngspice cuts it to 1 for any XSPICE
* device, which doubles the steps although the bridges only set breakpoints
set xtrtol=7
save en rfout a0 a1 a2 a3 a4
tran 2p 168n 0 2p
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(rfout) v(a0) v(a1) v(a2) v(a3) v(a4)
.endc

.end
