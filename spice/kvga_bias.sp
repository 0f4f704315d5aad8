* kvga_bias
.subckt kvga_bias IREF EN VBIAS IRON VCC VDD VSS

* enable inverters
* 4 um drives the start kick on PG
XMNI ENB EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPI ENB EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMNK ENK ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPK ENK ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* input diode and copies
* IREF enters an nMOS diode rather than an HBT, because the kit draws 10% of area
* mismatch for every npn13G2 instance whatever its Nx, which put 12% sigma on IRON.
* 27 um2 a device keeps the pair's share of the IRON error near 0.7% sigma, and the
* low overdrive keeps the devices saturated at 0.3 V at ss_hot.
XMNIN DI IREF VSS VSS sg13_lv_nmos w=12u l=2.25u ng=2
XMNR DR IREF VSS VSS sg13_lv_nmos w=12u l=2.25u ng=2
* twice IREF into the stage mirror, at the same length so the ratio holds over corners
XMNS DS IREF VSS VSS sg13_lv_nmos w=24u l=2.25u ng=4

* cascodes on VC
* The diode and its copies all sit below cascodes on one gate, so their drains stay
* within a few mV of each other whatever IRON and PG sit at. A copy moves about 13% a
* volt of drain voltage, and IRON sinks straight from the bias line of kvga_ron.
XMNINC IREF VC DI VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMNRC IRON VC DR VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMNSC PG VC DS VSS sg13_lv_nmos w=64u l=0.5u ng=8

* cascode bias
* VC has its own copy of IREF and never takes current through a cascode it biases,
* so no state without current can hold. The long diode sets the copies' drains near
* 0.3 to 0.4 V, which leaves the cascodes 0.13 V below IRON at ss_hot.
XMNB BP IREF VSS VSS sg13_lv_nmos w=3u l=2.25u ng=1
XMPB BP BP VCC VCC sg13_lv_pmos w=4u l=1u ng=1
XMPBC VC BP VCC VCC sg13_lv_pmos w=4u l=1u ng=1
XMNVC VC VC VSS VSS sg13_lv_nmos w=2.5u l=6u ng=1

* pMOS mirror
* 640 um at 0.5 um keeps VDSAT at 0.13 V, inside the 0.15 V that the output has at ss_cold
* The diode is trimmed 1.2% wide to give the 3.2 mA stage current of the earlier HBT mirror.
XMPD PG PG VCC VCC sg13_lv_pmos w=161.9u l=0.5u ng=16
XMPO VBIAS PG VCC VCC sg13_lv_pmos w=640u l=0.5u ng=64

* start kicks
* ENB couples charge onto PG as EN rises. The copy of IREF alone would take
* 10 to 15 ns to pull the large pMOS gates down. ENK lifts VC near its level, because
* IREF can't enter its diode until the cascodes conduct.
XCKG ENB PG cap_cmim w=36u l=36u
XCKC ENK VC cap_cmim w=25u l=25u

* stage reference diode
* 10 kohm matches the drop of the 2.5 kohm feeds of the Nx=4 stages
XQREF VBIAS BREF VSS VSS npn13G2 Nx=1
XRREF VBIAS BREF VSS rppd w=0.5u l=19.18u b=0
XCDEC VBIAS VSS cap_cmim w=36.5u l=36.5u

* power-down clamps
XMNC1 VBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNC2 IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPC PG EN VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
XMNCV VC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* wire-load estimates
* Metal3 1 um wide over the Metal1 ground, about 0.1 fF/um: 100 um of IREF from its pad,
* 200 um each of EN, of VBIAS to the stage feeds and of IRON to kvga_ron
CWIREF IREF VSS 10f
CWEN EN VSS 20f
CWVBIAS VBIAS VSS 20f
CWIRON IRON VSS 20f
.ends
