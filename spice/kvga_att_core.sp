* kvga_att_core
.subckt kvga_att_core IN OUT T8 N1 N2 N3 N4 N5 T16 M8A M8B M16A M16B A0 A1 A2 A3 A4 VG REP REPF REPS VDD VSS

* bit drivers
* Each bit is inverted on VDD and again on the VG rail, so a gate that is on sits at VG
* and follows the constant-Ron loop. The pi bits take a third inversion for the series switch.
XDN0 A0B A0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP0 A0B A0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGN0 ON0 A0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP0 ON0 A0B VG VDD sg13_lv_pmos w=1u l=0.13u

XDN1 A1B A1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP1 A1B A1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGN1 ON1 A1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP1 ON1 A1B VG VDD sg13_lv_pmos w=1u l=0.13u

XDN2 A2B A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP2 A2B A2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGN2 ON2 A2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP2 ON2 A2B VG VDD sg13_lv_pmos w=1u l=0.13u

XDN3 A3B A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP3 A3B A3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGN3 ON3 A3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP3 ON3 A3B VG VDD sg13_lv_pmos w=1u l=0.13u
XFN3 OFF3 ON3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XFP3 OFF3 ON3 VG VDD sg13_lv_pmos w=1u l=0.13u

XDN4 A4B A4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDP4 A4B A4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XGN4 ON4 A4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGP4 ON4 A4B VG VDD sg13_lv_pmos w=1u l=0.13u
XFN4 OFF4 ON4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XFP4 OFF4 ON4 VG VDD sg13_lv_pmos w=1u l=0.13u

* Gates are fed through 5 kohm, so they float at RF and an off switch loses little through
* its gate. The tail nodes behind the 0.6 pF capacitors return to VSS through 2.5 kohm,
* which settles a tail within a few ns of a code change (20 kohm took 12 ns and left the
* pi bits moving when the level was read), and at RF is 200 times the tail's reactance.

* pi arms
* Every arm is 21% rppd, all at 0.6 um long, and the rest a switch on VG. A section then
* scales as a whole with the sheet resistance and the loop sets the rest. The series switches
* XMA8 and XMA16 are held on at VG in both states. Each series arm is split at M8A/M8B and
* M16A/M16B, where kvga_att puts the inductor that cancels the bridge's off capacitance across
* the arm, so the tails no longer carry that lead and are large.

* 8 dB pi section
* series arm 18.5 ohm of rppd and 66 ohm of switch, bridged by 15.4 ohm in the reference state
* The arm is 3% more conductive than without its inductor, which takes that much back.
XRS8 IN M8A VSS rppd w=12.37u l=0.6u b=0
XRGA8 VG GA8 VSS rppd w=0.5u l=9.46u b=0
XMA8 M8B GA8 T8 VSS sg13_lv_nmos w=18.8u l=0.13u ng=10
XRGS8 OFF3 GS8 VSS rppd w=0.5u l=9.46u b=0
XMS8 IN GS8 T8 VSS sg13_lv_nmos w=80.34u l=0.13u ng=39

* shunt legs, 33 ohm of rppd and 127 ohm of switch
* The 0.6 pF tails add little lag, so little of the phase step follows cap_cmim.
* The legs set the bit on its weight at tt on the drawn core with its leads.
XRH8A IN D8A VSS rppd w=6.66u l=0.6u b=0
XRGH8A ON3 GH8A VSS rppd w=0.5u l=9.46u b=0
XMH8A D8A GH8A T8A VSS sg13_lv_nmos w=9.55u l=0.13u ng=5
XCT8A T8A VSS cap_cmim w=13.2u l=30.0u
XRDT8A T8A VSS VSS rppd w=0.5u l=4.8u b=0
XRH8B T8 D8B VSS rppd w=6.66u l=0.6u b=0
XRGH8B ON3 GH8B VSS rppd w=0.5u l=9.46u b=0
XMH8B D8B GH8B T8B VSS sg13_lv_nmos w=9.55u l=0.13u ng=5
XCT8B T8B VSS cap_cmim w=13.2u l=30.0u
XRDT8B T8B VSS VSS rppd w=0.5u l=4.8u b=0

* 16 dB pi section
* series arm 44.7 ohm of rppd and 161 ohm of switch, bridged by 20.3 ohm in the reference state
* The arm's inductor (0.47 nH with its leads and the spiral's own capacitance) puts
* omega L / R near 0.3, so the arm is made 28% more conductive than without it.
XRS16 T16 M16A VSS rppd w=5.11u l=0.6u b=0
XRGA16 VG GA16 VSS rppd w=0.5u l=9.46u b=0
XMA16 M16B GA16 OUT VSS sg13_lv_nmos w=7.72u l=0.13u ng=4
XRGS16 OFF4 GS16 VSS rppd w=0.5u l=9.46u b=0
XMS16 T16 GS16 OUT VSS sg13_lv_nmos w=61.5u l=0.13u ng=30

* shunt legs, 19.1 ohm of rppd and 74 ohm of switch
* The 0.6 pF tails add little lag, so little of the phase step follows cap_cmim.
* The legs set the bit on its weight at tt on the drawn core with its leads.
XRH16A T16 D16A VSS rppd w=12.63u l=0.6u b=0
XRGH16A ON4 GH16A VSS rppd w=0.5u l=9.46u b=0
XMH16A D16A GH16A T16A VSS sg13_lv_nmos w=17.92u l=0.13u ng=8
XCT16A T16A VSS cap_cmim w=13.2u l=30.0u
XRDT16A T16A VSS VSS rppd w=0.5u l=4.8u b=0
XRH16B OUT D16B VSS rppd w=12.63u l=0.6u b=0
XRGH16B ON4 GH16B VSS rppd w=0.5u l=9.46u b=0
XMH16B D16B GH16B T16B VSS sg13_lv_nmos w=17.92u l=0.13u ng=8
XCT16B T16B VSS cap_cmim w=13.2u l=30.0u
XRDT16B T16B VSS VSS rppd w=0.5u l=4.8u b=0

* line legs
* Each leg is a switch alone, so its loss follows the loop-held on-resistance.
* Legs and replica share fingers near 2 um, so each leg is about 667 ohm over its finger
* count. The finger widths (1.87 to 2.13 um) trim each bit, because the line alone moves
* the 1 and 2 dB bits too little.
* The two legs of a bit sit two sections apart, so their reflections cancel. The bits
* must not interleave, because a leg inside another bit's span sits between its two
* reflections, which then no longer cancel and make the combined codes lag (codes 6 and
* 7 by more than 2 deg). A node may carry legs of two bits. N2 and N4 carry none.
* 92 ohm, the 4 dB leg at N1
XRG4A ON2 G4A VSS rppd w=0.5u l=9.46u b=0
XM4A N1 G4A VSS VSS sg13_lv_nmos w=14.56u l=0.13u ng=7
* 92 ohm, the 4 dB leg at N3
XRG4B ON2 G4B VSS rppd w=0.5u l=9.46u b=0
XM4B N3 G4B VSS VSS sg13_lv_nmos w=14.56u l=0.13u ng=7
* 178 ohm, the heavier 2 dB leg, at N3
XRG2A ON1 G2A VSS rppd w=0.5u l=9.46u b=0
XM2A N3 G2A VSS VSS sg13_lv_nmos w=7.48u l=0.13u ng=4
* 226 ohm, the lighter 2 dB leg, at N5
XRG2B ON1 G2B VSS rppd w=0.5u l=9.46u b=0
XM2B N5 G2B VSS VSS sg13_lv_nmos w=5.91u l=0.13u ng=3
* 209 ohm, 1 dB bit, shares N5
XRG1 ON0 G1 VSS rppd w=0.5u l=9.46u b=0
XM1 N5 G1 VSS VSS sg13_lv_nmos w=6.39u l=0.13u ng=3

* line capacitors
* The sizes are trimmed with the line inductors and the legs on the extracted core with the
* leads of kvga_att, the line bits about 1% high at tt, so each leaves
* room for its node's own wiring (2 to 6 fF) and 4 to 9 fF of lead. N1 and N3 take
* most of their capacitance from their legs and leads, and XCN1 is the kit's smallest.
XCN1 N1 VSS cap_cmim w=2.00u l=2.00u
XCN2 N2 VSS cap_cmim w=8.03u l=8.03u
XCN3 N3 VSS cap_cmim w=3.33u l=3.33u
XCN4 N4 VSS cap_cmim w=9.27u l=9.27u
XCN5 N5 VSS cap_cmim w=7.77u l=7.77u
* small pads complete the end sections at the pi nodes, where the wiring already carries
* 7 to 9 fF. XCCB8, XCCA16 and XCCB16 are the kit's smallest cap_cmim.
XCCA8 IN VSS cap_cmim w=2.01u l=2.01u
XCCB8 T8 VSS cap_cmim w=2.00u l=2.00u
XCCA16 T16 VSS cap_cmim w=2.00u l=2.00u
XCCB16 OUT VSS cap_cmim w=2.00u l=2.00u

* line DC returns
* The leg nodes return through the line inductors to these two. A return on each leg
* node would add its own substrate capacitance to the line. 5 kohm settles the charge
* that a switching leg puts on the line within about 2 ns, for 0.04 dB of loss each.
XRDT8 T8 VSS VSS rppd w=0.5u l=9.6u b=0
XRDT16 T16 VSS VSS rppd w=0.5u l=9.6u b=0

* replica switch
* 8 um at the legs' own length and finger gives more than 1 um2 of gate and 167 ohm at
* the target. Four fingers make it the leg unit, so a leg of n fingers is 4/n of it.
XMREP REP VG REPS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* The source is its own port, the loop's reference ground. The feed enters through
* XRREPF, so it and REP are separate nets that meet at the drain only.
XRREPF REPF REP VSS rppd w=1u l=0.6u b=0
.ends
