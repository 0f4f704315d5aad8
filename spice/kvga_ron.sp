* kvga_ron
.subckt kvga_ron IRON EN VG REP VDD VSS

* enable inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* IRON sink
* Each copy is a stacked pair whose lower device runs at the same drain voltage as in the
* diode, so the copies hold whatever their outputs sit at. IRON stays near 0.5 V, below
* the 0.7 V that the source in kvga_bias needs. The lower devices of XMN0 and XMN1 are long,
* because their mismatch sets most of the error of the copy.
XMN0A X0 IRON VSS VSS sg13_lv_nmos w=4u l=2u
XMN0B IRON IRON X0 VSS sg13_lv_nmos w=10u l=1u ng=2
XMN1A X1 IRON VSS VSS sg13_lv_nmos w=20u l=2u ng=5
XMN1B PB IRON X1 VSS sg13_lv_nmos w=50u l=1u ng=10
XMN2A X2 IRON VSS VSS sg13_lv_nmos w=4u l=1u
XMN2B PC IRON X2 VSS sg13_lv_nmos w=10u l=1u ng=2

* start kicks
* EN couples charge onto IRON and O1 as it rises. IRON alone would take about 25 ns to
* charge the gates of the copies, and the OTA alone about 40 ns to lift O1 from VSS. The
* O1 kick is sized to land near the operating point at every corner.
XCKI EN IRON cap_cmim w=16.33u l=16.33u
XCKO EN O1 cap_cmim w=10.95u l=10.95u

* pMOS bias and cascode lines
* PB carries five times IRON so that its gate line charges within a few ns of EN.
XMP0 Y0 PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
XMP0C PB PC Y0 VDD sg13_lv_pmos w=50u l=0.5u ng=10
* 1 um keeps PC low enough for both cascodes to stay saturated at 1.08 V
XMPCB PC PC VDD VDD sg13_lv_pmos w=1u l=0.5u

* hold the bias lines off while EN is low
XMPOFB PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPOFC PC EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* replica current, fifteen times IRON
* The cascode holds the ratio as VDD moves, because REP sits near VSS.
XMPR Y1 PB VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XMPRC REP PC Y1 VDD sg13_lv_pmos w=150u l=0.5u ng=30

* bandgap core
* The area ratio of 8 gives about 54 mV of delta VBE at equal currents. Four separate
* devices a side average their area mismatch.
XMPA VA PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XMPB VB PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4
XQA1 VA VA VSS VSS npn13G2 Nx=1
XQA2 VA VA VSS VSS npn13G2 Nx=1
XQA3 VA VA VSS VSS npn13G2 Nx=1
XQA4 VA VA VSS VSS npn13G2 Nx=1
XQB1 VB VB VSS VSS npn13G2 Nx=8
XQB2 VB VB VSS VSS npn13G2 Nx=8
XQB3 VB VB VSS VSS npn13G2 Nx=8
XQB4 VB VB VSS VSS npn13G2 Nx=8

* reference dividers
* The loop sets P equal to M, which places REP at 0.22 VA minus 0.18 VB over 0.82. That is a
* fixed fraction of VBE plus delta VBE, so REP is 51 mV with little temperature drift.
* The ratios were fitted to hold the replica near 1333 ohm um over the corners.
XR3 VA M VSS rppd w=0.5u l=150.93u b=0
XR4 M VSS VSS rppd w=0.5u l=43.07u b=0
XR1 REP P VSS rppd w=0.5u l=34.9u b=0
XR2 P VB VSS rppd w=0.5u l=159.11u b=0

* OTA input stage
* 20 um2 a side holds the pair's own offset near 0.7 mV sigma.
XMPT TS PB VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4
XMPM DM M TS VDD sg13_lv_pmos w=20u l=1u ng=8
XMPP O1 P TS VDD sg13_lv_pmos w=20u l=1u ng=8
XMNM DM DM VSS VSS sg13_lv_nmos w=11.2u l=2u ng=2
XMNP O1 DM VSS VSS sg13_lv_nmos w=11.2u l=2u ng=2
XMOFF O1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* output stage
* The stage leaves about 2 mV of systematic offset at the input, which the divider fit
* takes in.
XMNO VG O1 VSS VSS sg13_lv_nmos w=56u l=2u ng=4
XMPO VG PB VDD VDD sg13_lv_pmos w=100u l=0.5u ng=10

* Miller compensation
* 6 kohm puts the zero in the left half plane, well above the crossover.
XRZ VG Z VSS rppd w=0.5u l=11.4u b=0
XCC Z O1 cap_cmim w=14.14u l=14.14u

* decoupling
* 1 pF keeps the output pole above the crossover. A larger value slows the wake from VDD.
XCDEC VG VSS cap_cmim w=25.82u l=25.82u

* hold VG at VDD while EN is low
XMPU VG EN VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
