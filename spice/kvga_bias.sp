* kvga_bias
.subckt kvga_bias IREF EN VBIAS IRON VCC VDD VSS

* enable inverter
XMNI ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPI ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* input diode and x8 HBT mirror
XQIN IREF IREF VSS VSS npn13G2 Nx=1
XQMUL PG IREF VSS VSS npn13G2 Nx=8

* pMOS mirror
* 640 um at 0.5 um keeps VDSAT at 0.13 V, inside the 0.15 V that the output has at ss_cold
XMPD PG PG VCC VCC sg13_lv_pmos w=640u l=0.5u ng=64
XMPO VBIAS PG VCC VCC sg13_lv_pmos w=640u l=0.5u ng=64
* 1/40 of the diode gives 20 uA of IRON
XMPR IRON PG VCC VCC sg13_lv_pmos w=16u l=0.5u ng=2

* stage reference diode
* 10 kohm matches the drop of the 2.5 kohm feeds of the Nx=4 stages
XQREF VBIAS BREF VSS VSS npn13G2 Nx=1
XRREF VBIAS BREF VSS rppd w=0.5u l=19.18u b=0
XCDEC VBIAS VSS cap_cmim w=36.5u l=36.5u

* power-down clamps
XMNC1 VBIAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMNC2 IREF ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMPC PG EN VCC VCC sg13_lv_pmos w=4u l=0.13u ng=1
.ends
