* kvga switch device capacitance: drawn and extracted switch against the kit's device

.include $ROOT/build/layout/switch/kvga_switch.spice
.include $ROOT/build/layout/switch/kvga_switch_pre_layout.spice

* Kit's device as a schematic places it, with its own overlap and fringe estimate
.subckt kit_switch D G S B
XM D G S B sg13_lv_nmos w=20u l=0.13u ng=10 pre_layout=1
.ends

* Gate levels: VG at tt for an on switch, VSS for an off one
VGON GON 0 0.88
VGOFF GOFF 0 0

* Each switch is driven at its drain (port 1) or its source (port 2), with the other port
* shorted, gate fed through 5 kohm and body at VSS. Names: E extracted, P extracted with
* pre_layout=1, K kit.
XEON1 DEON1 GEON1 SEON1 0 kvga_switch
RGEON1 GEON1 GON 5k
VDEON1 DEON1 0 DC 0 AC 1
VSEON1 SEON1 0 DC 0
XEON2 DEON2 GEON2 SEON2 0 kvga_switch
RGEON2 GEON2 GON 5k
VDEON2 DEON2 0 DC 0
VSEON2 SEON2 0 DC 0 AC 1
XEOFF1 DEOFF1 GEOFF1 SEOFF1 0 kvga_switch
RGEOFF1 GEOFF1 GOFF 5k
VDEOFF1 DEOFF1 0 DC 0 AC 1
VSEOFF1 SEOFF1 0 DC 0
XEOFF2 DEOFF2 GEOFF2 SEOFF2 0 kvga_switch
RGEOFF2 GEOFF2 GOFF 5k
VDEOFF2 DEOFF2 0 DC 0
VSEOFF2 SEOFF2 0 DC 0 AC 1

XPON1 DPON1 GPON1 SPON1 0 kvga_switch_pre_layout
RGPON1 GPON1 GON 5k
VDPON1 DPON1 0 DC 0 AC 1
VSPON1 SPON1 0 DC 0
XPON2 DPON2 GPON2 SPON2 0 kvga_switch_pre_layout
RGPON2 GPON2 GON 5k
VDPON2 DPON2 0 DC 0
VSPON2 SPON2 0 DC 0 AC 1
XPOFF1 DPOFF1 GPOFF1 SPOFF1 0 kvga_switch_pre_layout
RGPOFF1 GPOFF1 GOFF 5k
VDPOFF1 DPOFF1 0 DC 0 AC 1
VSPOFF1 SPOFF1 0 DC 0
XPOFF2 DPOFF2 GPOFF2 SPOFF2 0 kvga_switch_pre_layout
RGPOFF2 GPOFF2 GOFF 5k
VDPOFF2 DPOFF2 0 DC 0
VSPOFF2 SPOFF2 0 DC 0 AC 1

XKON1 DKON1 GKON1 SKON1 0 kit_switch
RGKON1 GKON1 GON 5k
VDKON1 DKON1 0 DC 0 AC 1
VSKON1 SKON1 0 DC 0
XKON2 DKON2 GKON2 SKON2 0 kit_switch
RGKON2 GKON2 GON 5k
VDKON2 DKON2 0 DC 0
VSKON2 SKON2 0 DC 0 AC 1
XKOFF1 DKOFF1 GKOFF1 SKOFF1 0 kit_switch
RGKOFF1 GKOFF1 GOFF 5k
VDKOFF1 DKOFF1 0 DC 0 AC 1
VSKOFF1 SKOFF1 0 DC 0
XKOFF2 DKOFF2 GKOFF2 SKOFF2 0 kit_switch
RGKOFF2 GKOFF2 GOFF 5k
VDKOFF2 DKOFF2 0 DC 0
VSKOFF2 SKOFF2 0 DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
ac lin 1 22.8g 22.8g
wrdata device_capacitance.txt i(vdeon1) i(vseon1) i(vdeon2) i(vseon2) i(vdeoff1) i(vseoff1) i(vdeoff2) i(vseoff2) i(vdpon1) i(vspon1) i(vdpon2) i(vspon2) i(vdpoff1) i(vspoff1) i(vdpoff2) i(vspoff2) i(vdkon1) i(vskon1) i(vdkon2) i(vskon2) i(vdkoff1) i(vskoff1) i(vdkoff2) i(vskoff2)
.endc

.end
