* kvga_amp
.subckt kvga_amp IN C1 C2 OUT VBIAS VCC1 VCC2 VCC VSS

* first stage
* 470 fF input block is the series C of the input match with LIN
XCIN IN B1 cap_cmim w=17.7u l=17.7u
* 2.5 kohm feed keeps the base RC near 2.5 ns for wake and loads the input little
XRB1 VBIAS B1 VSS rppd w=0.5u l=4.59u b=0
* Nx=4 at 0.8 mA per Nx gives fT near 290 GHz
XQ1 C1 B1 VSS VSS npn13G2 Nx=4
* 370 ohm feedback sets the input resistance with LIN
XRF1 C1 F1 VSS rppd w=1u l=1.17u b=0
XCF1 F1 B1 cap_cmim w=14.4u l=14.4u
* 60 fF across L1 tunes the interstage node with the input of Q2
XCS1 C1 VCC1 cap_cmim w=6.3u l=6.3u

* interstage block
XCC C1 B2 cap_cmim w=17.3u l=17.3u

* second stage
XRB2 VBIAS B2 VSS rppd w=0.5u l=4.59u b=0
XQ2 C2 B2 VSS VSS npn13G2 Nx=4
* 240 ohm feedback pulls the collector resistance down to 50 ohm for the output match
XRF2 C2 F2 VSS rppd w=1u l=0.66u b=0
XCF2 F2 B2 cap_cmim w=13.9u l=13.9u
XCS2 C2 VCC2 cap_cmim w=6.1u l=6.1u

* output block
XCO C2 OUT cap_cmim w=15.5u l=15.5u

* supply feeds
* Each load has its own feed and bypass, so its RF current returns on chip. The 2 ohm
* in series with each 2 pF bypass damps its resonance with the package's supply
* inductance, and 10 ohm from VCC to each feed keeps the two stages from sharing it.
XRV1 VCC VCC1 VSS rppd w=20u l=0.5u b=0
XCB1 VCC1 D1 cap_cmim w=36.5u l=36.5u
XRD1 D1 VSS VSS rppd w=100u l=0.5u b=0
XRV2 VCC VCC2 VSS rppd w=20u l=0.5u b=0
XCB2 VCC2 D2 cap_cmim w=36.5u l=36.5u
XRD2 D2 VSS VSS rppd w=100u l=0.5u b=0

* wire-load estimates
* 8 fF on the nodes that run out to the inductors, 4 fF on the base nodes
CWIN IN VSS 8f
CWB1 B1 VSS 4f
CWC1 C1 VSS 8f
CWB2 B2 VSS 4f
CWC2 C2 VSS 8f
CWOUT OUT VSS 8f
.ends
