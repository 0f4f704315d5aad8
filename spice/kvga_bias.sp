* kvga_bias
.subckt kvga_bias IREF EN VBIAS IRON VCC VDD VSS

* enable inverter
* 4 um drives the start kick on PR
XMNI ENB EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMPI ENB EN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1

* input diode and copies
* IREF enters an nMOS diode rather than an HBT, because the kit draws 10% of area
* mismatch for every npn13G2 instance whatever its Nx, which put 12% sigma on IRON.
* 3 um keeps the pair's share of the IRON error near 0.6% sigma.
XMNIN IREF IREF VSS VSS sg13_lv_nmos w=8u l=3u ng=1
XMNR PR IREF VSS VSS sg13_lv_nmos w=8u l=3u ng=1
* twice IREF into the stage mirror, at the same length so the ratio holds over corners
XMNS PG IREF VSS VSS sg13_lv_nmos w=16u l=3u ng=2

* pMOS mirror
* 640 um at 0.5 um keeps VDSAT at 0.13 V, inside the 0.15 V that the output has at ss_cold
* The diode is trimmed 1.5% wide to give the 3.2 mA stage current of the earlier HBT mirror.
XMPD PG PG VCC VCC sg13_lv_pmos w=162.5u l=0.5u ng=16
XMPO VBIAS PG VCC VCC sg13_lv_pmos w=640u l=0.5u ng=64

* IRON mirror
* A separate diode at 1.5 um holds the copy's mismatch near 0.5% sigma. The wide diode
* keeps PR above 0.44 V, so XMNR stays saturated at ss_hot and ss_cold.
XMPRD PR PR VCC VCC sg13_lv_pmos w=60u l=1.5u ng=6
* about 1/5 of the diode, 20.4 uA at tt
XMPR IRON PR VCC VCC sg13_lv_pmos w=12.15u l=1.5u ng=2

* start kicks
* ENB couples charge onto PG and PR as EN rises. The copies of IREF alone would take
* 10 to 15 ns to pull the large pMOS gates down, and IRON would reach kvga_ron late.
XCKG ENB PG cap_cmim w=36u l=36u
XCKR ENB PR cap_cmim w=24u l=24u

* stage reference diode
* 10 kohm matches the drop of the 2.5 kohm feeds of the Nx=4 stages
XQREF VBIAS BREF VSS VSS npn13G2 Nx=1
XRREF VBIAS BREF VSS rppd w=0.5u l=19.18u b=0
XCDEC VBIAS VSS cap_cmim w=36.5u l=36.5u

* power-down clamps
XMNC1 VBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNC2 IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPC PG EN VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
XMPCR PR EN VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1
.ends
