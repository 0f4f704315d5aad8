* kvga bench fixture

* Levels above the leaves
.include $ROOT/spice/kvga_ind.sp
.include $ROOT/spice/kvga_att.sp
.include $ROOT/spice/kvga.sp

* Supplies at the bench's sources
VCC VCC 0 {vdd}
VDD VDD 0 {vdig}

* Package of one supply pin, from the bench's source to the IP
.param lsupply=0.5n
.subckt kvga_package SOURCE PIN
LPKG SOURCE BOND {lsupply}
RPKG BOND PIN 0.2
.ends

* Code of the S-parameter sweep
.param code=0

* Reference current that follows EN, with an ammeter into IREF
* A corner may set iref, because the signoff parameters come after this default.
.param iref=100u
.subckt kvga_reference EN IREF
GREF 0 SOURCE EN 0 {iref/vdig}
RSHUNT SOURCE 0 1meg
VSENSE SOURCE IREF 0
.ends

* Code word at VDD levels, A0 first
.subckt kvga_code A0 A1 A2 A3 A4 code=0
VA0 A0 0 {vdig*(floor(code/1) - 2*floor(code/2))}
VA1 A1 0 {vdig*(floor(code/2) - 2*floor(code/4))}
VA2 A2 0 {vdig*(floor(code/4) - 2*floor(code/8))}
VA3 A3 0 {vdig*(floor(code/8) - 2*floor(code/16))}
VA4 A4 0 {vdig*(floor(code/16) - 2*floor(code/32))}
.ends

* Chain with its reference, supply packages, 50 ohm source resistance and 50 ohm load
.subckt kvga_channel RFSOURCE RFOUT A0 A1 A2 A3 A4 EN VCC VDD
XREF EN IREF kvga_reference
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
RSOURCE RFSOURCE RFIN 50
RLOAD RFOUT 0 50
XDUT RFIN RFOUT A0 A1 A2 A3 A4 EN IREF VCCP VDDP 0 kvga
.ends

* Enabled chain between S-parameter ports at the swept code
.subckt kvga_ports VCC VDD
VEN EN 0 {vdig}
XREF EN IREF kvga_reference
XCODE A0 A1 A2 A3 A4 kvga_code code={code}
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
XDUT RFIN RFOUT A0 A1 A2 A3 A4 EN IREF VCCP VDDP 0 kvga
VP1 RFIN 0 DC 0 AC 1 portnum 1 z0 50
VP2 RFOUT 0 DC 0 AC 1 portnum 2 z0 50
.ends

* Wake sequencer, two channels, with the bench clock and reset
.subckt kvga_sequencer EN0 FRAME0 K00 K01 K02 K03 K04 A00 A01 A02 A03 A04
+ EN1 FRAME1 K10 K11 K12 K13 K14 A10 A11 A12 A13 A14 hold=0

* Clock at 200 MHz, first rising edge at 2.5 ns
VCLK CLK 0 PULSE(0 {vdig} 2.5n 50p 50p 2.45n 5n)
VRST RST_N 0 PWL(0 0 0.5n 0 0.55n {vdig})

* Hold count, shared by both channels
VH0 H0 0 {vdig*(floor(hold/1) - 2*floor(hold/2))}
VH1 H1 0 {vdig*(floor(hold/2) - 2*floor(hold/4))}
VH2 H2 0 {vdig*(floor(hold/4) - 2*floor(hold/8))}
VH3 H3 0 {vdig*(floor(hold/8) - 2*floor(hold/16))}
VH4 H4 0 {vdig*(floor(hold/16) - 2*floor(hold/32))}
VH5 H5 0 {vdig*(floor(hold/32) - 2*floor(hold/64))}

* Bridges at 50 ps, since XSPICE defaults to 1 ns of delay
.model seq_in adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=50p fall_delay=50p
.model seq_out dac_bridge out_low=0 out_high={vdig} t_rise=50p t_fall=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/kvga_seq_cosim.vvp"] delay=50p

AIN [CLK RST_N EN0 FRAME0 K04 K03 K02 K01 K00 H5 H4 H3 H2 H1 H0
+ EN1 FRAME1 K14 K13 K12 K11 K10 H5 H4 H3 H2 H1 H0]
+ [d_clk d_rst_n d_en0 d_frame0 d_k04 d_k03 d_k02 d_k01 d_k00 d_h05 d_h04 d_h03 d_h02 d_h01 d_h00
+ d_en1 d_frame1 d_k14 d_k13 d_k12 d_k11 d_k10 d_h15 d_h14 d_h13 d_h12 d_h11 d_h10] seq_in
ARTL [d_clk d_rst_n d_en0 d_frame0 d_k04 d_k03 d_k02 d_k01 d_k00 d_h05 d_h04 d_h03 d_h02 d_h01 d_h00
+ d_en1 d_frame1 d_k14 d_k13 d_k12 d_k11 d_k10 d_h15 d_h14 d_h13 d_h12 d_h11 d_h10]
+ [d_a04 d_a03 d_a02 d_a01 d_a00 d_a14 d_a13 d_a12 d_a11 d_a10] seq_rtl
AOUT [d_a04 d_a03 d_a02 d_a01 d_a00 d_a14 d_a13 d_a12 d_a11 d_a10]
+ [A04 A03 A02 A01 A00 A14 A13 A12 A11 A10] seq_out
.ends

* Sweep the 32 codes in S-parameters when a deck sets code_sweep
.control
if $?code_sweep
  set wr_singlescale
  set wr_vecnames
  let state = 0
  while state < 32
    alterparam code = $&state
    reset
    sp $code_sweep
    wrdata sparam_{$&state}.txt s_1_1 s_2_1 s_1_2 s_2_2
    let state = state + 1
  end
end
.endc
