* kvga idle: output ringing after a code step, with no RF input

.include $ROOT/benches/kvga_fixture.inc

* Code 23 gives the worst input reflection of kvga_att between 50 ohm ports
* (-19.1 dB at 22.8 GHz, tt), so it pulls hardest on the second stage
.param worst_code=23

* Enable edge at 1 ns
VEN EN 0 PWL(0 0 1n 0 1.05n {vdig})

* Channels at codes 0 and worst_code, inputs terminated in 50 ohm
XCH0 0 RFOUT0 A00 A01 A02 A03 A04 EN VCC VDD kvga_channel
XCH1 0 RFOUT1 A10 A11 A12 A13 A14 EN VCC VDD kvga_channel

* Sequencer with hold 0 releases code 31, then a frame at the 122.5 ns edge
* steps each channel to its own code
VFRAME FRAME 0 PWL(0 0 120n 0 120.05n {vdig} 125n {vdig} 125.05n 0)
XCODE0 K00 K01 K02 K03 K04 kvga_code code=0
XCODE1 K10 K11 K12 K13 K14 kvga_code code={worst_code}
XSEQ EN FRAME K00 K01 K02 K03 K04 A00 A01 A02 A03 A04
+ EN FRAME K10 K11 K12 K13 K14 A10 A11 A12 A13 A14 kvga_sequencer hold=0

.option method=gear
.control
* Keep trtol at its default, because ngspice cuts it to 1 for any XSPICE
* device, which doubles the steps although the bridges only set breakpoints
set xtrtol=7
save rfout0 rfout1
tran 2p 201n 0 2p
meas tran ringing0 pp v(rfout0) from=151n to=201n
meas tran ringing1 pp v(rfout1) from=151n to=201n
let ringing_mv = 1e3 * (ringing0 + ringing1 + abs(ringing0 - ringing1)) / 2
print ringing_mv
.endc

.end
