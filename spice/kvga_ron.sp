* kvga_ron
.subckt kvga_ron IRON EN VG REP REPF REPS VDD VSS

* enable inverters
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* ENK drives the 1.5 pF kick on IRON, so this inverter is eight times wider
XMKN ENK EN VSS VSS sg13_lv_nmos w=4u l=0.13u
XMKP ENK EN VDD VDD sg13_lv_pmos w=8u l=0.13u

* start hold
* O1 and VG are released 4 to 7 ns after EN. Until then VB, PC and REP are still
* rising, and a loop that acted on them would pull VG 150 mV below its target. The
* hold is set again at once when EN falls.
XRDLY EN ED VSS rppd w=0.5u l=80u b=0
XCDLY ED VSS cap_cmim w=9.95u l=9.95u
XMDR ED ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMD1N ENDB ED VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMD1P ENDB ED VDD VDD sg13_lv_pmos w=1u l=0.13u
XMD2N ENDD ENDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMD2P ENDD ENDB VDD VDD sg13_lv_pmos w=1u l=0.13u

* start kick
* IRON alone would take about 8 ns to pull the bias line down from VDD with the output
* stage on it. The kick lands within 0.1 V of the operating point at every corner. A
* smaller kick lets the OTA start before the replica current is valid, and VG then dips
* 110 mV below its target at ss_cold.
XCKPB IRON ENK cap_cmim w=32u l=32u

* pMOS bias and cascode lines
* IRON, a cascoded copy of IREF in kvga_bias, sinks straight from this diode.
XMP0 Y0 IRON VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10
XMP0C IRON PC Y0 VDD sg13_lv_pmos w=50u l=0.5u ng=10
* 1 um keeps PC low enough for both cascodes to stay saturated at 1.08 V
XMPCB PC PC PCS VDD sg13_lv_pmos w=1u l=0.5u
XMPCS PCS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u
* PC sinks 20 uA into the OTA's cascode bias, which hangs from this line. That
* loop can't rest without current, because IRON is forced from kvga_bias and pulls
* the line down whatever PC does. Its length follows XMNCN, so it stays half the diode.
XMNPS PC VCN VSS VSS sg13_lv_nmos w=0.5u l=0.65u

* hold the bias lines off while EN is low
* PC waits at VSS rather than VDD, because its sink is only 20 uA and would take 20 ns
* to pull it down. XMPCS cuts the diode's current meanwhile.
XMPOFB IRON EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNOFC PC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u

* replica current, three times IRON
* The cascode holds the ratio as VDD moves, because REPF sits near VSS. The feed reaches
* the replica's drain on its own line (REPF), apart from the sense line REP.
XMPR Y1 IRON VDD VDD sg13_lv_pmos w=150u l=0.5u ng=30
XMPRC REPF PC Y1 VDD sg13_lv_pmos w=150u l=0.5u ng=30

* bandgap core
* The emitters return to REPS, the replica's source, which is the reference ground and
* meets VSS at the core's pin only. The substrate stays on VSS.
* The area ratio of 8 gives about 54 mV of delta VBE at equal currents. The kit draws
* a 10% area error for each HBT instance whatever its Nx, so eight separate devices a
* side are placed to average it. Each side runs at 80 uA, which keeps the current
* density, and so the temperature slope of REP, of four devices at 40 uA.
XMPA VA IRON VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMPB VB IRON VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8
XQA1 VA VA REPS VSS npn13G2 Nx=1
XQA2 VA VA REPS VSS npn13G2 Nx=1
XQA3 VA VA REPS VSS npn13G2 Nx=1
XQA4 VA VA REPS VSS npn13G2 Nx=1
XQA5 VA VA REPS VSS npn13G2 Nx=1
XQA6 VA VA REPS VSS npn13G2 Nx=1
XQA7 VA VA REPS VSS npn13G2 Nx=1
XQA8 VA VA REPS VSS npn13G2 Nx=1
XQB1 VB VB REPS VSS npn13G2 Nx=8
XQB2 VB VB REPS VSS npn13G2 Nx=8
XQB3 VB VB REPS VSS npn13G2 Nx=8
XQB4 VB VB REPS VSS npn13G2 Nx=8
XQB5 VB VB REPS VSS npn13G2 Nx=8
XQB6 VB VB REPS VSS npn13G2 Nx=8
XQB7 VB VB REPS VSS npn13G2 Nx=8
XQB8 VB VB REPS VSS npn13G2 Nx=8

* reference dividers
* The loop sets P equal to M, which places REP at 0.274 VA minus 0.236 VB over 0.764, a
* fixed fraction of VBE plus delta VBE near 51 mV. REP is a small difference of two large
* divided voltages, so a ratio error of 0.4% moves it 2%, and 2 um wide resistors hold that
* to 0.3% sigma. The ratios were fitted with the OTA offset over the corners and their
* crossings, for 1330 ohm um.
XR3 VA M VSS rppd w=2u l=563.43u b=0
XR4 M REPS VSS rppd w=2u l=212.57u b=0
XR1 REP P VSS rppd w=2u l=183.33u b=0
XR2 P VB VSS rppd w=2u l=592.71u b=0

* OTA input stage
* 20 um2 a side holds the pair's own offset near 0.7 mV sigma. The tail runs at 160 uA
* to set the crossover near 20 MHz at typical with 0.9 pF of compensation.
XMPT TS IRON VDD VDD sg13_lv_pmos w=80u l=0.5u ng=8
XMPM DM M TS VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMPP O1 P TS VDD sg13_lv_pmos w=40u l=0.5u ng=8
XMOFF O1 ENDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* cascoded mirror load
* The compensation current returns through XMNPC at its source X, so O1 stays a small
* node and the output pole moves well above the crossover despite 20 pF on VG.
XMNM Y DM VSS VSS sg13_lv_nmos w=22.4u l=2u ng=4
XMNP X DM VSS VSS sg13_lv_nmos w=22.4u l=2u ng=4
XMNMC DM VCN Y VSS sg13_lv_nmos w=10u l=0.5u ng=2
XMNPC O1 VCN X VSS sg13_lv_nmos w=10u l=0.5u ng=2

* cascode bias
* 40 uA in a narrow diode holds X and Y between 0.13 and 0.20 V over the corners. The
* 0.65 um length lifts them about 15 mV above a 0.5 um diode, which takes the load's
* mirror further from triode and cuts the cascodes' share of the offset. A 1 um diode
* cuts it more, but VG's wake at tt then runs past 60 ns.
XMPCN VCN IRON VDD VDD sg13_lv_pmos w=20u l=0.5u
XMNCN VCN VCN VSS VSS sg13_lv_nmos w=1u l=0.65u

* output stage
* 24 um puts O1 about 40 mV above DM, where the systematic offset stays between 1.1 and
* 1.8 mV over the corners and crossings. At 54 um it ran from 0.5 to 3.8 mV with
* temperature and moved REP by up to 8%.
XMNO VG O1 VSS VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMPO VG IRON VDD VDD sg13_lv_pmos w=200u l=0.5u ng=20

* compensation
* 2.7 kohm adds a zero near 65 MHz, which buys about 9 deg at the fast corner.
XRZ VG Z VSS rppd w=0.5u l=5u b=0
XCC Z X cap_cmim w=24.44u l=24.44u

* gate charge reservoir
* A code change draws up to 165 fC from VG into the switch gates. 20 pF holds the dip
* near 7 mV. With the cascode compensation the crossover does not depend on it.
XCDEC1 VG VSS cap_cmim w=57.68u l=57.68u
XCDEC2 VG VSS cap_cmim w=57.68u l=57.68u
XCDEC3 VG VSS cap_cmim w=57.68u l=57.68u
XCDEC4 VG VSS cap_cmim w=57.68u l=57.68u

* hold VG at VDD while EN is low
XMPU VG ENDD VDD VDD sg13_lv_pmos w=4u l=0.13u

* VDD bypass
* The bit drivers switch from VDD. 8 ohm in series damps the 3.75 pF against the
* package's supply inductance.
XCBD VDD DD cap_cmim w=50u l=50u
XRDD DD VSS VSS rppd w=25u l=0.5u b=0

* wire-load estimates
* 200 um each of EN and of VG to the core's drivers in Metal3 at about 0.1 fF/um, and
* 150 um of REP in TopMetal1 5 um wide at about 0.09 fF/um, wide so that its resistance
* stays near 0.5 ohm (0.3% of the replica)
CWEN EN VSS 20f
CWVG VG VSS 20f
CWREP REP VSS 14f
.ends
