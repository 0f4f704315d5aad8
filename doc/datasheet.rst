genkvga datasheet
=================

genkvga is a 5-bit variable-gain amplifier for one channel of a 22.0 to 23.6 GHz phased-array transceiver in IHP SG13G2. Two npn13G2 common-emitter stages with RC feedback and a step attenuator give about 12 dB of gain between 50 ohm ports at code 0 (11.9 dB at 23.6 GHz and tt under Results), and the attenuator sets the gain 0 to 31 dB below that in 1 dB steps with a small phase error. The 8 and 16 dB bits are pi sections whose shunt legs end in cap_cmim tail capacitors, and a spiral in each series arm cancels the phase lead of the large bridge switch where it arises. The 1, 2 and 4 dB bits are switches on the nodes of a lumped line. A replica loop holds every switch at an absolute on-resistance, and a wake sequencer holds the attenuator at 31 dB while the channel wakes from power-down, so the channel never passes through full gain while it wakes.

The attenuator core is drawn and simulated from its extracted layout. The amplifier, the bias and the constant-Ron loop are schematics, and the inductors are lumped with a Q of 15, their winding and substrate capacitance and estimated leads. Every figure in this datasheet says which of these it comes from.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Form
   * - kvga_amp
     - two Nx=4 npn13G2 stages with shunt RC feedback (rppd and cap_cmim), load capacitors, DC blocks, base feeds, and a damped bypass at each load's feed
     - schematic
   * - kvga_bias
     - HBT mirror from IREF for the stages (VBIAS), cascoded copies of IREF, the bias current of the loop (IRON), enable and clamps
     - schematic
   * - kvga_ron
     - constant-Ron gate supply: HBT bandgap core, OTA that drives VG so the replica switch has a fixed on-resistance, 20 pF of decoupling, VG pulled to VDD while EN is low, a damped VDD bypass
     - schematic
   * - kvga_att_core
     - every switch of the attenuator, the pi sections' rppd and tail capacitors, the line legs, the bit drivers on VG, the replica switch with its own source and feed pins, and an RF ground plane
     - drawn (``layout/kvga_att_core.tcl``)
   * - kvga_ind, kvga_att, kvga
     - lumped inductor with its winding and substrate capacitance, attenuator with its ten inductors and their estimated leads, whole chain with its three inductors
     - levels above
   * - kvga_seq
     - wake sequencer
     - SystemVerilog, routed in the sg13g2_stdcell flow
   * - kvga_model
     - real-number model of the chain
     - SystemVerilog

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN, RFOUT
     - RF
     - 50 ohm, DC at 0 V
     - input of the first stage and output of the attenuator
   * - VCC
     - supply
     - 1.08 to 1.32 V
     - collectors through the load inductors, and the bias mirrors
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - bit drivers, enable logic, constant-Ron loop and sequencer
   * - VSS
     - ground
     - 0 V
     - common ground
   * - IREF
     - input
     - 100 uA (Operating conditions)
     - reference current, from a source that is not VCC and that is off while EN is low
   * - EN
     - input
     - VDD logic
     - high enables the bias at once and starts the sequencer's hold
   * - A[4:0]
     - input
     - VDD logic
     - attenuator bits, driven by kvga_seq (A0 1 dB, A1 2 dB, A2 4 dB, A3 8 dB, A4 16 dB)

kvga_seq has these ports:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - bench clock, 200 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - asynchronous enable, synchronised by two flip-flops
   * - frame
     - input
     - one clk cycle high latches code
   * - code[4:0]
     - input
     - attenuation in dB
   * - hold[5:0]
     - input
     - clk cycles at 31 dB after the synchronised en rises
   * - att[4:0]
     - output, registered
     - drives A[4:0]

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VCC and VDD, each
     - 1.08 to 1.32 V, simulated through a package of 0.5 nH and 0.2 ohm (stable from 0 to 1 nH)
   * - Temperature
     - -40 to 85 C
   * - IREF
     - 100 uA from a source with 1 Mohm in parallel, as in every bench, so slightly less than 100 uA enters the pin
   * - Ground
     - VSS and the returns of both RF ports are one node in every figure. An inductance shared between VSS and the ports' returns lowers K below 1, so return both ports' grounds to VSS at the pads.
   * - Band
     - 22.0 to 23.6 GHz, 50 ohm source and load
   * - Clock of kvga_seq
     - 200 MHz

Operation
---------

The attenuation is the code on A[4:0], counted against code 0 (all bits off), which is the reference state of every error in this datasheet. You set the code through kvga_seq. A frame strobe latches code at the next clk edge in any state. While en is low, and after reset, att is 5'b11111 (31 dB) and the latched code is 5'b11111 too, so enabling before the first frame strobe holds 31 dB.

When en rises, the bias, the stages and the gate supply start at once, and kvga_seq holds 31 dB for hold cycles after its synchroniser, then applies the latched code. Later frame strobes take effect at the next edge. A code change is not free of glitches. While the bits switch, the gain can pass briefly far above both codes (from code 15 to 16 it comes within a few dB of full gain), so change the code between frames where that matters. The chain settles within 0.5 dB of its final level within the wake time below, counted from the enable edge with a hold of 0, so a hold of 24 cycles (120 ns) covers the wake at every locked corner with margin. The wake is longer at 85 C with both supplies at 1.32 V than at any locked corner. When en falls, att returns to 31 dB at the next edge and the chain powers down. If en falls close to a clk edge, a flip-flop of att can resolve either way for one cycle, but each bit then reads either the latched code's bit or 1, so the attenuation never falls below the latched code.

IREF sets the on-resistance of every switch, because the loop makes the replica drop a fixed fraction of a bandgap voltage at a current copied from IREF. An error of IREF therefore scales every switch and moves every bit. With the benches' source 1% high or 1% low, the RMS attenuation error at tt moved by up to 0.040 dB. You should hold IREF within about 2% of 100 uA to keep the RMS attenuation error at tt near 0.2 dB (``make iref`` at commit 247699f, ``signoff sim`` of the op and ac benches at tt with the source scaled, extracted core). The worst corner was not run with the source scaled. The statements above on the ground, on a code change and on the wake at 85 C and 1.32 V come from runs of the chain that no bench or configuration of the project repeats and that are not kept.

Results
-------

Every row of the specification is judged by ``signoff run`` in CI at four corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the slow or fast resistors, capacitors and bipolars at the slow and fast corners. The table below is generated from the values of that run (``make datasheet-table``) and names the source of each figure:

- transistors, extracted core: ngspice with the attenuator core from its drawn layout (Magic's capacitance extraction, each transistor's fingers merged into copies) and the other blocks as schematics.
- model against transistors: the largest difference at 22.8 GHz between the real-number model and a transient of the transistors, extracted core, over the 32 states.
- RTL in Icarus: the sequencer's self-checking testbench and reset test.
- routed sg13g2_stdcell layout: the sequencer after the stock OpenROAD flow, timed at the slow and fast Liberty corners with a 5% derate.

The figures below are from the CI run of ``.ci/run`` at commit b634a5a in a fresh clone on 8 cores, in which all three configurations ended in SIGNOFF PASS. Every bench feeds VCC and VDD through a package of 0.5 nH and 0.2 ohm (the row rollett_k_supply takes 0 and 1 nH), and kvga_att carries the leads to its spirals as estimated wire loads. Rows marked stretch are printed and gate nothing. Errors are taken against code 0 over the other 31 states, at the worst of 22.0, 22.8 and 23.6 GHz. The mismatch row is the worst of 10 fixed-seed samples at tt. The crossings configuration runs the ac bench at six crossings of process, supply, temperature and the passives where the terms add with one sign. The drawn core's configuration checks DRC and LVS of the layout, the range of the core alone between 50 ohm ports, and the resistance of its ground and of the replica's source line from Magic's resistance extraction at typical metal. Figures of this datasheet that name commit 247699f come from make targets run at that commit, whose core lacks one Metal4 join between a ground strap and the ground plane that the present core has; the CI runs at the two commits read the chain's rows within 0.0003 dB of RMS error, 0.002 deg of RMS phase and 0.002 dB of match, and the other rows below the same to four digits but the core's range at tt (30.91 and 30.90 dB) and its worst ground path (0.2687 and 0.2613 ohm). Those targets were not run again at b634a5a.

.. include:: datasheet_results.rst

Pending figures
~~~~~~~~~~~~~~~

These figures are not met and stand on the pending list, which CI prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - Best figure
     - Reason
   * - output P1dB at 22.8 GHz, code 0, tt
     - at least -10 dBm (specification, stretch)
     - -10.04 dBm
     - the code 0 gain fell 1.5 dB with the supply feeds, the leads, the arm inductors and the kit's device capacitance
   * - replica on-resistance with mismatch
     - 1.5% sigma (plan)
     - 2.68% sigma over 20 seeds
     - the OTA's input pair, the HBTs and the load mirrors take most of it
   * - RMS error and phase at every corner and crossing
     - 0.35 dB and 3.5 deg (plan)
     - 0.365 dB and 3.80 deg over the CI crossings
     - the line bits follow cap_cmim by 7 to 13% from bcs to wcs
   * - phase steps of the 1 and 4 dB bits at tt
     - 0.2 and 0.5 deg (plan)
     - 0.31 and 0.87 deg
     - the legs' reflections cancel only in part on the trimmed line
   * - input return loss of kvga_att alone
     - 17 dB (plan)
     - 11.9 dB at code 18, tt
     - the line was trimmed for the bits; the chain's match row holds
   * - every ac row over 300 mismatch samples at tt
     - at most 5 deg RMS phase and 0.5 dB RMS error (specification's limits, outside CI)
     - not run on this design (291 of 300 on the first drawing)
     - the 300-sample record takes about 70 minutes

Plots
-----

.. figure:: kvga_errors_typical.png

   Attenuation error and phase error of codes 1 to 31 against code 0 across the band at tt. ``make datasheet-plots`` from the ac runs of the CI run's ``signoff run``, extracted core.

.. figure:: kvga_errors_worst_phase.png

   The same at ss_hot, the locked corner with the worst RMS phase error (3.05 deg).

.. figure:: kvga_wake.png

   Envelope of the 22.8 GHz output at codes 0 and 31 after the enable edge, hold 0, at tt and at ff_cold, the slowest of the four locked corners. ``make datasheet-plots`` from the wake runs of the CI run's ``signoff run``, extracted core.

.. figure:: kvga_att_core_layout.png

   The drawn attenuator core (``make plots``).

S-parameters
------------

``make touchstone`` writes the S-parameters of the 32 states at each corner of the last ``make signoff`` as Touchstone files, ``build/touchstone/CORNER/kvga_codeNN.s2p`` (22.0 to 23.6 GHz in 0.2 GHz steps, 50 ohm, real and imaginary). scikit-rf and RF tools read them. They are not kept in the repository.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an estimate from .noise of the enabled chain at its operating point, with noiseless 50 ohm terminations and the source taken at 290 K (``make noise``, ``signoff sim`` of ``benches/noise.sp``, extracted core). The attenuator's switches are static, so the estimate holds for a fixed code. Above code 0 the noise figure rises with the attenuation, as it would for a passive attenuator behind the amplifier.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF at code 0, 22.0 / 22.8 / 23.6 GHz (dB)
     - NF at code 31, 22.0 / 22.8 / 23.6 GHz (dB)
     - Gain at code 0, 22.8 GHz (dB)
   * - tt
     - 4.73 / 4.71 / 4.70
     - 18.94 / 19.17 / 19.46
     - 12.16
   * - ss_hot
     - 5.92 / 5.89 / 5.87
     - 21.77 / 22.02 / 22.34
     - 9.54
   * - ss_cold
     - 4.37 / 4.35 / 4.34
     - 18.06 / 18.31 / 18.63
     - 11.92
   * - ff_cold
     - 3.46 / 3.45 / 3.46
     - 15.44 / 15.66 / 15.92
     - 15.05

These are from ``make noise`` at commit 247699f (see Results for how the core at that commit differs).

Records outside CI
------------------

These figures come from make targets that are too long for CI, on the extracted core.

Output P1dB at 22.8 GHz, code 0 (``make p1db-corners`` at commit 247699f): -10.04 dBm at tt, -13.04 dBm at ss_hot, -11.60 dBm at ss_cold and -6.85 dBm at ff_cold. The stretch row asks for -10 dBm at tt only.

Crossings (``make crossings`` at commit 247699f): every row holds at all 134 corners of process, both supplies, temperature, rppd, cap_cmim and hbt, with every step, at worst 30.41 dB of range, 0.384 dB of RMS error, 3.81 deg of RMS phase, 7.58 dB of code 0 gain, -9.28 dB of match and 50.1 deg of loop phase margin.

Mismatch yield at tt over 300 fixed seeds (``make mismatch-yield``), run on the first drawing of the core, before the ground plane, the arm inductors and the leads, and not run again on this design: 291 of 300 samples met every ac row at once. The RMS phase error had a mean of 2.30 deg and a sigma of 0.74 deg, and two samples exceeded 5 deg (5.55 and 5.16 deg). The RMS attenuation error had a mean of 0.241 dB and a sigma of 0.098 dB, and six samples exceeded 0.5 dB. The code 0 gain had a sigma of 0.90 dB. On this design the ten samples of CI read at most 0.295 dB and 2.05 deg. The specification's mismatch row is judged on ten fixed seeds in CI, and the miss over 300 seeds stands on the pending list.

Real-number model
-----------------

``model/kvga_model.sv`` holds the S21 of each state at 22.0, 22.8 and 23.6 GHz and a wake time constant. The model bench writes the gains at each corner from the chain's own .ac run, and the wake bench's post script fits the wake to the chain's own transient at the same corner (wake_tau_ns and wake_delay_ns in its run):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - en
     - input
     - EN of the chain
   * - att[4:0]
     - input
     - A[4:0]
   * - frequency_hz
     - input, real
     - carrier, 22.0 to 23.6 GHz
   * - in_re, in_im
     - input, real
     - incident wave at RFIN (V peak), half the 50 ohm source's open-circuit voltage
   * - out_re, out_im
     - output, real
     - output across the 50 ohm load (V peak)

The output is the input times the state's S21, interpolated by a quadratic through the three frequencies, times the wake factor 1 - exp(-(t - t_EN - delay)/tau), which is 0 before the delay and while EN is low. A simulation whose en is high at time zero starts at the enabled operating point, with the wake complete, and a parameter file whose first line is ``0 0`` holds gains only and stops the simulation if en rises. tau and the delay are fitted to the first rise of the chain's output after the enable edge (tau 0.89 ns and delay 12.1 ns at tt in the CI run named under Results, extracted core), but the chain then overshoots and settles over tens of ns, which a single pole doesn't carry. So the model settles within 0.5 dB long before the chain's wake figure. Use the wake row, not the model, to choose the hold.

The model's gains agree with a transient of the transistors at -40 dBm within the model row's figure under Results. At -30 dBm the transistors read 0.16 to 0.2 dB below .ac, which the linear model does not carry.

Area
----

The drawn core is 17,095 um2 (``signoff run signoff/kvga_att_core.toml``). The rest of the chain is not drawn. ``scripts/chain_area.py`` estimates the chain at about 0.19 mm2: the core, thirteen inductors as two-turn octagonal spirals (6 um trace, 2 um spacing, 25 um keep-out, sized by the modified Wheeler expression), and the other blocks as 1.5 times their cap_cmim area. The inductors take about 136,000 um2 and the 20 pF of the gate supply's decoupling about 13,000 um2. ``scripts/floorplan.py`` places the spirals around the core and gives the leads that kvga_att carries. The routed sequencer is 1,885 um2 of cells at 48% utilisation.

Departures from the 65 nm CMOS form
-----------------------------------

The architecture follows "Design of K-Band CMOS Variable Gain Amplifier Using Amplification Stage and Variable Attenuation Stage" (J. Yang, S. Jang, C. Park), which builds it in 65 nm RF CMOS. It departs from that form as follows.

HBT gain stages
   Section II.A of the paper uses two common-source stages of 40 um total gate width (Table I). genkvga uses Nx=4 npn13G2 stages at about 3.2 mA each, whose fT near 290 GHz gives the gain at 1.08 V with RC feedback of 370 and 240 ohm. The HBTs need a bias mirror from IREF with an enable, where the paper sets the gates from fixed voltages.

Switches sized by on-resistance and off-capacitance
   The paper's switch widths (Table II) fit its 65 nm devices. Every switch here was sized from its own on-resistance and off-capacitance at the gate level that the loop holds, with fingers near 2 um at 0.13 um like the replica. The unit switch's figures (``make switch``, schematic device at the corner's VG) are:

   .. list-table::
      :header-rows: 1

      * - Corner
        - VG (V)
        - Ron (ohm um)
        - Coff (fF/um)
        - Ron Coff (fs)
        - 1/(2 pi Ron Coff) (THz)
      * - tt
        - 0.878
        - 1203
        - 0.191
        - 230
        - 0.69
      * - ss_hot
        - 0.939
        - 1236
        - 0.182
        - 225
        - 0.71
      * - ss_cold
        - 0.926
        - 1185
        - 0.188
        - 223
        - 0.71
      * - ff_cold
        - 0.829
        - 1180
        - 0.201
        - 238
        - 0.67

   The loop moves VG from 0.829 V (ff_cold) to 0.939 V (ss_hot), so the unit switch's on-resistance stays within -1.9% and +2.7% of tt (``make switch`` at commit 247699f).

Resized tail capacitors and arm inductors
   The paper uses 400 and 800 fF tails on its 8 and 16 dB sections (Table II). Here the series arms are bridged by large switches whose off capacitance makes the sections lead, and a spiral in series with each resistive arm (71 and 330 pH with 128 and 136 pH of leads) cancels that lead where it arises, so the tails (about 0.6 pF on every leg) carry little of the phase step and little of it follows cap_cmim. Every arm of both sections carries the same 21% share of rppd, so rppd's spread scales each section as a whole.

Constant-Ron gate supply
   The paper drives its switch gates from 0 and 1 V control levels (Section III). Here every gate that is on sits at VG, which kvga_ron sets so that a replica switch has a fixed absolute on-resistance over process, supply and temperature. A common scale error of the bits costs about 0.18 dB of RMS attenuation error a percent, so the switches can't be left to follow the corners.

Split legs of the line bits
   The paper treats the capacitance of its small 1 and 2 dB switches as one lumped capacitance of the distributed line and removes the inductor between them (Section II.B). Here the 4 dB bit has legs on N1 and N3, the 2 dB bit on N3 and N5 and the 1 dB bit on N5, so each bit's two legs cancel each other's reflection and no bit sits inside another bit's span. One leg a bit gives about 1 dB of RMS error on the ideal line.

The paper reports RMS phase and attenuation errors below 2.25 deg and 0.22 dB in simulation and below 6.40 deg and 1.24 dB measured (Sections III and IV). genkvga holds 5 deg and 0.5 dB untrimmed on its extracted core at the four locked corners and at the six crossings of the CI run (Results).
