* kvga function: hold, release and code walk through the wake sequencer

.include $ROOT/benches/kvga_fixture.inc

* Enable edge at 1 ns
VEN EN 0 PWL(0 0 1n 0 1.05n {vdig})

* 22.8 GHz at -30 dBm available
VRF RFSOURCE 0 SIN(0 20m 22.8g)
XCH RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD kvga_channel

* Frame at the 2.5 ns edge latches code 0, then one at every edge from
* 62.5 to 87.5 ns walks codes 1, 2, 4, 8, 16 and 31. Code 0 holds for 10 ns after
* the release, because the change from code 31 switches every gate and takes about 5 ns.
VFRAME FRAME 0 PWL(0 0 0.5n 0 0.55n {vdig} 4.5n {vdig} 4.55n 0 60n 0 60.05n {vdig} 90n {vdig} 90.05n 0)
VK0 K0 0 PWL(0 0 60n 0 60.05n {vdig} 65n {vdig} 65.05n 0 85n 0 85.05n {vdig})
VK1 K1 0 PWL(0 0 65n 0 65.05n {vdig} 70n {vdig} 70.05n 0 85n 0 85.05n {vdig})
VK2 K2 0 PWL(0 0 70n 0 70.05n {vdig} 75n {vdig} 75.05n 0 85n 0 85.05n {vdig})
VK3 K3 0 PWL(0 0 75n 0 75.05n {vdig} 80n {vdig} 80.05n 0 85n 0 85.05n {vdig})
VK4 K4 0 PWL(0 0 80n 0 80.05n {vdig})

* Sequencer with hold 8, released at the 47.5 ns edge after the slowest wake
* Its second channel is unused.
XSEQ EN FRAME K0 K1 K2 K3 K4 A0 A1 A2 A3 A4
+ 0 0 0 0 0 0 0 SPARE0 SPARE1 SPARE2 SPARE3 SPARE4 kvga_sequencer hold=8

.option method=gear
.control
* Keep trtol at its default, because ngspice cuts it to 1 for any XSPICE
* device, which doubles the steps although the bridges only set breakpoints
set xtrtol=7
save en rfout a0 a1 a2 a3 a4
tran 2p 93n 0 2p
set wr_singlescale
set wr_vecnames
wrdata function.txt v(en) v(rfout) v(a0) v(a1) v(a2) v(a3) v(a4)
.endc

.end
