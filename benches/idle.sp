* kvga idle: output ringing after a code step, with no RF input

.include $ROOT/benches/kvga_fixture.inc

* Code 18 gives the worst input reflection of kvga_att between 50 ohm ports
* (-11.9 dB at 22.8 GHz, tt), so it pulls hardest on the second stage
.param worst_code=18

* Enabled from the operating point
VEN EN 0 {vdig}

* Channels at code 31, inputs terminated in 50 ohm
XCH0 0 RFOUT0 A00 A01 A02 A03 A04 EN VCC VDD kvga_channel
XCH1 0 RFOUT1 A10 A11 A12 A13 A14 EN VCC VDD kvga_channel

* Step each channel from code 31 to its own code at 5 ns as the kick
.subckt kvga_step A0 A1 A2 A3 A4 code=0
VA0 A0 0 PWL(0 {vdig} 5n {vdig} 5.05n {vdig*(floor(code/1) - 2*floor(code/2))})
VA1 A1 0 PWL(0 {vdig} 5n {vdig} 5.05n {vdig*(floor(code/2) - 2*floor(code/4))})
VA2 A2 0 PWL(0 {vdig} 5n {vdig} 5.05n {vdig*(floor(code/4) - 2*floor(code/8))})
VA3 A3 0 PWL(0 {vdig} 5n {vdig} 5.05n {vdig*(floor(code/8) - 2*floor(code/16))})
VA4 A4 0 PWL(0 {vdig} 5n {vdig} 5.05n {vdig*(floor(code/16) - 2*floor(code/32))})
.ends
XSTEP0 A00 A01 A02 A03 A04 kvga_step code=0
XSTEP1 A10 A11 A12 A13 A14 kvga_step code={worst_code}

.option method=gear
.control
save rfout0 rfout1
tran 2p 85n 0 2p
meas tran ringing0 pp v(rfout0) from=35n to=85n
meas tran ringing1 pp v(rfout1) from=35n to=85n
let ringing_mv = 1e3 * (ringing0 + ringing1 + abs(ringing0 - ringing1)) / 2
print ringing_mv
.endc

.end
