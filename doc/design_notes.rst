Design notes
============

These notes keep the runs that set the chain, and every design failure met on the way with its cause and fix. The attenuator core is drawn (``layout/kvga_att_core.tcl``), and every configuration simulates its extracted netlist, capacitance only, while the other blocks stay schematics. Every bench feeds VCC and VDD through a package, and kvga_att carries the leads to the spirals as estimated wire loads (see Supply, ground and leads). Each figure below says whether it comes from the schematic or the extracted core. Figures named after a project bench come from ``signoff sim CONFIG BENCH --corner CORNER --samples 0`` at the commit that landed with these notes, or from the CI run named with them. Figures of a single block come from block testbenches that were run during design and are not kept in the repository.

Ideal line
----------

``doc/ideal_line.py`` works the attenuator out with ideal R, L and C, per-micron switch figures taken at the loop's gate level, and the pi sections' equal rppd shares. With the legs as built (4 dB legs on N1 and N3, 2 dB legs on N3 and N5, the 1 dB leg on N5) it gives 0.211 dB and 1.42 deg RMS and 16.4 dB of input return loss. One leg a bit gives 1.03 dB RMS and 10.4 dB of return loss, which is the failure that the split removes. It also prints the lean of the combined codes for the legs as built and interleaved (code 7 at -0.71 deg against -3.22 deg), and the bits at cap_cmim 0.9, 1.0 and 1.1 times typical. It uses a uniform line, so it shows the mechanisms but not the trimmed values, which were set on the transistors and then on the drawn core.

Attenuator on the drawn core
----------------------------

Pi sections
~~~~~~~~~~~

Every arm of both pi sections carries the same share of rppd (21%, every resistor 0.6 um long), and the rest of each arm is a switch whose gate sits at VG. The series arms take an always-on switch in series with their rppd (XMA8, XMA16), bridged in the reference state by a large switch (XMS8 80.3 um, XMS16 61.5 um). So rppd's spread scales each section as a whole, and the loop holds the rest.

In the attenuating state the bridge's off capacitance and the coupling inside it sit across the series arm and lead. An inductance in series with the arm's resistance gives Y = 1/R + jw(C - L/R^2), so L = C R^2 cancels that lead to first order across the band, where it arises. Each series arm is therefore split between its rppd and its held switch at two core pins (M8A, M8B and M16A, M16B), and kvga_att puts a spiral with its leads between them (``kvga_arm8``, ``kvga_arm16``). The arm's inner node takes the pins, the leads and the spiral's own capacitance, which lag like an inductance of C Ra Rb, so the arm was sized as a whole on the extracted core: at 16 dB 330 pH of spiral and 136 pH of leads, under C R^2, and at 8 dB 71 pH and 128 pH. At omega L / R near 0.3 the arm's conductance falls, so the 16 dB arm was made 28% more conductive (5.11 um of rppd and a 7.72 um held switch). The tails grew to about 0.6 pF (13.2 by 30 um, the longest side that the kit's generator draws), where they carry little of the phase step. They return to VSS through 2.5 kohm, so a tail settles within a few ns of a code change. In the first drawing 131 and 160 fF tails cancelled about 9 and 23 deg of the bridges' lead, and a tenth of it followed cap_cmim and process: the 16 dB phase step ran from -4.1 to +3.4 deg over the locked corners and the RMS phase reached 5.11 deg at a crossing.

``benches/section.sp`` runs both sections alone (the core as signoff gives it, with the bias, the loop and the arm spirals, the other pins returned through 1 Mohm) at codes 0 and 24 from 22.0 to 23.6 GHz, and ``make pi-section`` runs it at eight corners (``scripts/records.py`` adds tt with cap_cmim at each end and ss and ff process with typical passives) and prints the table. The section alone sits in other surroundings than in the chain, so its offsets differ from the chain's bits, and it is read for the spread over the corners.

.. list-table:: Each section alone at 22.8 GHz before the arm inductors (``make pi-section`` on the first drawing, extracted core, dB / deg of phase step)
   :header-rows: 1

   * - Corner
     - 8 dB
     - 16 dB
   * - tt
     - 8.202 / +1.04
     - 16.414 / +6.93
   * - tt_cap_bcs
     - 8.149 / +0.34
     - 16.189 / +5.42
   * - tt_cap_wcs
     - 8.243 / +1.65
     - 16.596 / +8.33
   * - ss_process
     - 8.215 / +0.80
     - 16.485 / +6.49
   * - ff_process
     - 8.186 / +1.32
     - 16.331 / +7.41
   * - ss_hot
     - 8.272 / +1.92
     - 16.647 / +9.47
   * - ss_cold
     - 8.279 / +1.67
     - 16.676 / +8.59
   * - ff_cold
     - 8.107 / +0.13
     - 16.085 / +4.60

.. list-table:: Each section alone at 22.8 GHz with the arm inductors (``make pi-section`` at the landed design, extracted core, dB / deg of phase step)
   :header-rows: 1

   * - Corner
     - 8 dB
     - 16 dB
   * - tt
     - 7.777 / -5.62
     - 15.516 / -1.20
   * - tt_cap_bcs
     - 7.782 / -5.72
     - 15.518 / -1.67
   * - tt_cap_wcs
     - 7.772 / -5.54
     - 15.512 / -0.82
   * - ss_process
     - 7.762 / -6.06
     - 15.533 / -2.02
   * - ff_process
     - 7.792 / -5.12
     - 15.492 / -0.26
   * - ss_hot
     - 7.781 / -5.76
     - 15.504 / -0.75
   * - ss_cold
     - 7.805 / -5.73
     - 15.623 / -1.00
   * - ff_cold
     - 7.781 / -5.45
     - 15.516 / -1.49

Over cap_cmim alone the 16 dB step now spreads 0.85 deg (2.91 before) and its loss 0.006 dB (0.41), and the 8 dB step 0.18 deg (1.31) and its loss 0.010 dB (0.09). Over all eight corners the 16 dB step spreads 1.8 deg (4.9 before) and the 8 dB step 0.9 deg (1.8). The 16 dB step across the band, 22.0 to 23.6 GHz, is within 0.15 deg at every corner. In the chain at tt the pi bits read 8.007 and 15.982 dB with phase steps of -0.34 and +0.28 deg, and 8.026 and 15.917 dB (-0.93, -0.38 deg) and 7.975 and 16.037 dB (+0.14, +0.90 deg) with cap_cmim at bcs and wcs (same target, ac bench).

Line
~~~~

The 1, 2 and 4 dB legs are switches alone on the nodes of the lumped line, with fingers near 2 um at 0.13 um like the replica, so a leg of n fingers is about four n-ths of the replica's on-resistance. No bit sits inside another bit's span (see the design failures), so N2 and N4 carry capacitors only. The line's capacitors, its spirals and the port spirals were solved together with the arm spirals and the pi legs' widths at tt on the extracted core with the leads, by Gauss-Newton steps on codes 0, 1, 2, 4, 8 and 16 at 22.0, 22.8 and 23.6 GHz (a deck of the ac bench's fixture, not kept in the repository). The line alone moves the 1 and 2 dB bits by less than 0.04 dB for a step of any capacitor or spiral, so the legs' finger widths (1.87 to 2.13 um) set each line bit, and the pi legs' widths set the pi bits.

.. list-table:: Line as trimmed
   :header-rows: 1

   * - Node or section
     - N1
     - N2
     - N3
     - N4
     - N5
   * - cap_cmim side (um)
     - 2.00
     - 8.03
     - 3.33
     - 9.27
     - 7.77
   * - Legs (um, fingers)
     - 4 dB: 14.56, 7
     -
     - 4 dB: 14.56, 7; 2 dB: 7.48, 4
     -
     - 2 dB: 5.91, 3; 1 dB: 6.39, 3

The spirals are 141 pH (input port), 77, 109, 90, 82, 110 and 307 pH (XL1 to XL6) and 114 pH (output port), each with the leads of the floorplan below. The line's cap_cmim plates fell from 334 to 242 um2, but N2 and N4, which carry no leg, still take nearly all their capacitance from cap_cmim, and the line bits follow it:

.. list-table:: Bits at 22.8 GHz with cap_cmim at its ends, tt otherwise, extracted core, ac bench (dB / deg of phase step)
   :header-rows: 1

   * - cap_cmim
     - 1 dB
     - 2 dB
     - 4 dB
     - 8 dB
     - 16 dB
   * - bcs (tt_cap_bcs)
     - 1.07 / +0.22
     - 2.12 / +0.02
     - 4.10 / +0.67
     - 8.03 / -0.93
     - 15.92 / -0.38
   * - typical (tt)
     - 1.01 / +0.31
     - 1.99 / +0.33
     - 3.96 / +0.87
     - 8.01 / -0.34
     - 15.98 / +0.28
   * - wcs (tt_cap_wcs)
     - 0.96 / +0.33
     - 1.87 / +0.50
     - 3.83 / +0.99
     - 7.97 / +0.14
     - 16.04 / +0.90

These are from the CI run named under Chain in CI (the chain's configuration for tt, the crossings configuration for the cap_cmim rows). From cap_cmim bcs to wcs the 1, 2 and 4 dB bits move 11%, 13% and 7%, where the first drawing moved them 0.3%, 8% and 6%, because the leads and the winding capacitance took over most of the line's inductance and N1 and N3 most of their capacitance, and only N2 and N4 kept theirs in cap_cmim. The pi bits move 0.06 and 0.12 dB and their phase steps 1.1 and 1.3 deg, against 0.21 and 0.64 dB and 1.7 and 3.3 deg with the old tails.

.. list-table:: Bits at 22.8 GHz at the four corners and the two worst crossings, extracted core, ac bench (dB / deg of phase step)
   :header-rows: 1

   * - Corner
     - 1 dB
     - 2 dB
     - 4 dB
     - 8 dB
     - 16 dB
   * - tt
     - 1.01 / +0.31
     - 1.99 / +0.33
     - 3.96 / +0.87
     - 8.01 / -0.34
     - 15.98 / +0.28
   * - ss_hot
     - 0.95 / +0.59
     - 1.86 / +0.55
     - 3.72 / +1.48
     - 7.95 / +0.70
     - 16.00 / +1.39
   * - ss_cold
     - 0.98 / +0.48
     - 1.91 / +0.55
     - 3.88 / +1.23
     - 8.00 / +0.34
     - 16.15 / +0.91
   * - ff_cold
     - 1.04 / +0.01
     - 2.09 / +0.23
     - 4.18 / +0.26
     - 8.00 / -1.26
     - 15.97 / -0.49
   * - ss_cold_fastpass_high
     - 1.06 / +0.08
     - 2.15 / +0.23
     - 4.23 / +0.48
     - 8.01 / -1.86
     - 16.04 / -1.98
   * - ff_hot_slowpass
     - 0.95 / +0.49
     - 1.83 / +0.44
     - 3.73 / +1.20
     - 7.97 / +1.09
     - 15.93 / +2.56

These are from the same CI run. The 16 dB phase step moves -2.0 to +2.6 deg over the corners and crossings, against -4.6 to +3.4 deg with the old tails, and the line bits' spread now sets the carry steps (see Attempts on the steps and the cap_cmim term).

Drawn core
----------

``make layout`` runs ``layout/kvga_att_core.tcl`` in Magic, which places every device from the kit's generators, paints the wires and labels the ports, and then ``layout/extblock.py`` adds the EXTBlock layer over each rppd that Magic leaves off. The RF path runs straight from IN to OUT with the line nodes in order, each pi section is mirrored about its series arm, and the replica sits under N4 among the line legs with their finger width, length and orientation. The bit drivers and gate resistors sit below a substrate tie, away from the RF path, and the pi sections' arm pins, the replica's pins and twelve ground pins sit on the RF edge. The RF ground is a plane of Metal4 and Metal5 with via arrays (see Supply, ground and leads), cut into a block, columns and a band, because a full Metal4 plane breaks the slit rule.

``signoff run signoff/kvga_att_core.toml`` in the CI run: DRC 0 errors in the kit's deck, LVS match (77 devices, 24 ports), area 17,095 um2, core_range 30.90, 30.45, 30.94 and 31.29 dB at tt, ss_hot, ss_cold and ff_cold, ground_resistance 0.261 ohm, replica_line 0.466 ohm, and the planted layout fault (replica drawn with 2.25 um fingers) caught by LVS. signoff's extraction counts 421.0 fF of wiring. The picture in ``doc/kvga_att_core_layout.png`` comes from ``make plots``. The core grew from 15,941 um2 with the ground plane's columns and the arm pins.

The bridges run at 25% contact cover, the least that leaves one contact on each column, because full contacts couple drain and source by several fF. Each column then has one contact (17 ohm in Magic's extraction rules) against three at 50%, which adds about 7% to the bridges' on-resistance, 1.1 ohm (8 dB) and 1.5 ohm (16 dB). A capacitance-only extraction doesn't see it. By estimate, not simulated, the reference state then loses about 0.1 and 0.13 dB more, so the real 8 and 16 dB bits and the code 0 gain read that much low.


Extraction with merged fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every finger of a transistor as a device of its own, 173 devices in all for the core's 38 transistors, and ngspice spends most of a transient evaluating them (a perf profile of the wake bench put 40% of the time in the PSP model). ``make layout`` therefore extracts the core itself (``layout/extract.tcl``, flattened, capacitance to every net), and ``layout/merge_fingers.py`` folds the fingers of one width that share gate, bulk and both diffusion nets into one device with m copies. Each diffusion net keeps the junction area and perimeter that it had, averaged over the copies, and every merged device carries ``pre_layout=1``, so the kit adds its estimate of the gate-to-contact overlap and fringe capacitance, which Magic's extraction does not find (see Device capacitance). Every configuration names this netlist under ``extracted``, and signoff matches it to the schematic (77 devices, 24 ports).

The merge was compared where it could be. On a bench of the core alone with its inductors between 50 ohm ports at tt (VG at 0.85 V), codes 0, 1, 2, 4, 8, 16 and 31 gave the same S21 to every printed digit (for example -4.25947 dB and 64.06 deg at code 0) with signoff's finger-by-finger netlist and with the merged one, and the ac bench of the chain at tt gave 0.20077 dB RMS error and 1.7738 deg RMS phase in both, both with ``pre_layout=0`` on the first drawing. Other codes, corners and the transients were not compared. The wake bench at tt took 11.5 minutes against 32 to 34 minutes before, with the same figures (33.06 ns, 7.467 mA). Mismatch draws follow the kit's formulas, which scale the threshold and mobility terms with m times the area, so the merged device keeps the mismatch of its fingers taken together. Its 4 nm width term is drawn once for all copies, where separate fingers would average it, which overstates that small term.

Two tries failed first:

- The kit's ``ng`` in place of ``m`` changed the off admittance of a 39-finger switch at 22.8 GHz from 9.56 to 7.33 mS, because the model divides its fringe capacitance by ng. With m it matches the separate fingers exactly.
- On the first drawing, ``pre_layout=1`` read 4.34 deg RMS phase at tt in place of 1.77, because the pi tails had been trimmed with ``pre_layout=0``. The switch comparison below showed that ``pre_layout=1`` suits Magic's extraction, and the pi sections were trimmed anew on it.

Supply, ground and leads
------------------------

The chain is simulated as it sits on a die. Every bench feeds VCC and VDD through a package (``kvga_package`` in ``benches/kvga_fixture.inc``): a series inductance ``lsupply``, 0.5 nH unless a row sets it, and 0.2 ohm from the bench's source. The core's ground, the replica's lines and the leads to the spirals are drawn or estimated as below.

Supply bypass
~~~~~~~~~~~~~

Each load of kvga_amp has its own feed (VCC1, VCC2), 10 ohm of rppd from VCC, and a 2 pF cap_cmim bypass damped by 2 ohm of rppd, so the stages share no inductive supply and the bypass can't ring with the package. kvga_ron has a 3.75 pF VDD bypass damped by 8 ohm, because the bit drivers switch from VDD. Without the bypass, K_min at tt was -0.13 with 0.5 nH and -0.32 with 1 nH.

.. list-table:: Stability with the bypass, ``signoff sim signoff/genkvga.toml stability --at lsupply=0,0.5e-9,1e-9``, extracted core before the retrim
   :header-rows: 1

   * - Corner
     - K_min at 0, 0.5 and 1 nH
     - Largest abs(delta) at 0, 0.5 and 1 nH
   * - tt
     - 4.778, 4.751, 4.749
     - 0.796, 0.798, 0.800
   * - ss_hot
     - 5.757, 5.730, 5.727
     - 0.769, 0.772, 0.773
   * - ss_cold
     - 4.798, 4.776, 4.774
     - 0.774, 0.776, 0.778
   * - ff_cold
     - 4.092, 4.069, 4.068
     - 0.820, 0.822, 0.824

A 4 pF bypass gave 0.06 dB more gain at tt, so 2 pF was kept. The rows ``rollett_k`` and ``rollett_delta`` (0.5 nH) and the project's row ``rollett_k_supply`` (0 and 1 nH) hold these at every corner in CI.

Core ground
~~~~~~~~~~~

The core's RF ground is a plane of Metal4 and Metal5 with Via4 arrays under the line, columns at the four pi legs down to the tail plates, and a band along the RF edge. A ground strap that comes within 0.6 um of a plane piece is joined to it on Metal4, because both are VSS and the kit asks 0.6 um of Metal4 space beside a line wider than 10 um over a run of more than 10 um (0.24 um beside a line wider than 0.39 um over a run of more than 1 um). N5's outer strap and the column below the line on the 16 dB side are joined this way. Each line leg's source is a Metal2 to Metal5 pad 14.5 um tall with via arrays into the plane. Twelve VSS pins on TopMetal1 sit along the RF edge beside every RF pin and at both ends, and the level above joins them to the chain's ground. The first drawing ran every strap onto a 1 um Metal1 tie across 169 um with one pin at its corner, and signoff's rc extraction read 57 ohm from each pi tail and 63 to 72 ohm from the leg sources to that pin.

``scripts/ground_resistance.py`` (bench ``ground`` of ``signoff/kvga_att_core.toml``, or ``make resistance``) checks the plane. It extracts the core's resistance in Magic once for each ground pin, with the other VSS labels erased, solves each net's resistor network, and reports the resistance from every cap_cmim ground plate and every line leg's source to its nearest pin. A leg's source is taken past its own contact and finger resistance, because the replica has the same one and the loop holds it. The check fails if Magic or the netlist is missing, a line can't be read, a network doesn't connect, or the count of ground capacitors differs from the netlist that signoff simulates.

Vias set most of the resistance: Magic counts 9 ohm a cut for Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2. The worst terminals are N5's legs (0.261 ohm), N3's 2 dB leg (about 0.23 ohm) and the 16 dB outer tail (about 0.20 ohm). The row ``ground_resistance`` reads the worst at the kit's typical metal and via values; at the high end of the sheet resistance (about 15% more) it would be near 0.30 ohm.

Replica lines
~~~~~~~~~~~~~

The replica's source is its own pin, REPS, and kvga_ron's divider and bandgap return to it alone. kvga_att joins REPS to VSS at the core's pin and carries the reference ground from there to kvga_ron as 0.18 ohm (TopMetal1, 10 um by 100 um). The drain takes the mirror's feed on REPF, through a short rppd inside the core (LVS refuses two port names on one net), and the divider's sense on REP, each carried as 0.36 ohm (5 um by 100 um). The sense line then carries only the divider's current (about 7 uA). The old REP wire was 0.3 um of Metal3 for 78 um, about 23 ohm with the replica's 300 uA inside the sensed loop, about 7 mV against the 51 mV target, which the capacitance-only extraction could not show. The row ``replica_line`` reads the replica's source to REPS in the core (0.286 ohm, mostly the TopVia2 array and the TopMetal2 run) plus the 0.18 ohm line, 0.466 ohm against 0.5. A 5 um line would read 0.65 ohm.

.. list-table:: Replica and loop before and after the replica's own pins, ``signoff sim signoff/genkvga.toml op ron --at lsupply=0``, extracted core
   :header-rows: 1

   * - Corner
     - Ron (ohm um), before, after
     - REP (mV)
     - VG (V)
     - Phase margin (deg), before, after
   * - tt
     - 1329.9, 1330.9
     - 50.90
     - 0.878
     - 60.1, 60.0
   * - ss_hot
     - 1354.0, 1355.1
     - 51.39
     - 0.939
     - 77.0, 77.0
   * - ss_cold
     - 1334.8, 1336.0
     - 51.00
     - 0.926
     - 59.9, 59.8
   * - ff_cold
     - 1314.8, 1315.7
     - 50.80
     - 0.829
     - 53.2, 53.2

Floorplan and leads
~~~~~~~~~~~~~~~~~~~

The spirals sit outside the core, so each needs a lead from its core pin. ``scripts/floorplan.py`` reads the core's box and RF pins from the drawn GDS and the spiral sizes from ``spice/kvga_att.sp``, sizes each spiral as the area script does, and places them with 25 um of keep-out to the core and to each other. The end sections' spirals stand in a column beside each end of the core, each over its port spiral, and the other line spirals and the pi sections' arm spirals sit in one row above the RF edge in the order of their pins, slid to the least sum of squared lead lengths. The arm spirals take the ends of that row, so their leads cross those of the end sections on TopMetal1 under TopMetal2.

Each lead is taken as TopMetal2, 5 um wide, about 9.7 um over the Metal1 plane: a microstrip of about 85 ohm at an effective permittivity of 2.9, so 0.48 pH, 0.067 fF and 4 mohm a micron (11 mohm/sq raised 1.8 times for the skin depth at 23 GHz). kvga_att carries each lead as half its capacitance at each end around its resistance and inductance. The leads run from 45 to 174 um, 1,905 um in all. kvga_ind carries each spiral's winding capacitance (the sidewalls of its two turns and the underpass) and its substrate capacitance (0.0045 fF/um2 of trace), half at each end, from its size. A spiral's own self-resonance then lies at 106 to 440 GHz, so the stability sweep to 50 GHz sees its capacitance but not the resonance itself. kvga_bias and kvga_ron carry estimated wire loads of 10 to 20 fF on IREF, EN, VBIAS, IRON, VG and REP.

With the leads first in one row of all six line spirals, the end sections' leads ran 170 to 220 um and took about 166 of the 218 pH of the first section, so the spirals of the end sections were moved into the columns beside the core.

Device capacitance
~~~~~~~~~~~~~~~~~~

The extraction gives Magic's wiring and junctions, and the merged devices take the kit's ``pre_layout`` setting. To decide it, one 10-finger, 2 um switch was drawn with the core's own procedures (``layout/switch.tcl``, which sources ``layout/kvga_layout.tcl`` as the core does), extracted and merged as the core is, and compared at 22.8 GHz with the kit's device of the same size, with the gate through 5 kohm (``make device-capacitance``, tt).

.. list-table:: One 20 um switch at 22.8 GHz, tt
   :header-rows: 1

   * - Figure
     - Extracted, pre_layout=0
     - Extracted, pre_layout=1
     - Kit's device, pre_layout=1
   * - Off, drain to ground (fF)
     - 13.615
     - 15.008
     - 9.220
   * - Off, drain to source (fF)
     - 6.426
     - 7.530
     - 3.816
   * - On resistance (ohm)
     - 59.9
     - 59.9
     - 59.9

The drawn switch has more capacitance than the kit's schematic device in either setting: 1.80 fF because the kit divides its fringe term by ng, 0.72 fF from the outer diffusions as drawn, and 3.27 fF of Magic's wiring. The kit's Magic rules ignore the device types, and Magic finds only 0.28 fF from drain to gate in the whole switch, where the kit's estimate with the gate grounded is 2.49 fF. So Magic does not put back what ``pre_layout=0`` removes, and ``pre_layout=1`` is the setting that suits this extraction, with about 0.3 fF counted twice per 20 um. The core is now merged with ``pre_layout=1``. The setting adds 1.39 fF to a 20 um switch's off capacitance to ground and 1.10 fF across it, which scaled to the bridges is 3.4 fF (16 dB) and 4.4 fF (8 dB), about a third of the capacitance that sets the 16 dB section's lead. On the chain before the last retrim (ac bench at tt), ``pre_layout=0`` read 4.57 deg RMS phase and ``pre_layout=1`` 1.61 deg, with the 16 dB step at -6.26 and -0.75 deg, because the arm inductors had been sized with ``pre_layout=0`` before the leads were added. The retrim below is on ``pre_layout=1``.

Constant-Ron loop
-----------------

The replica's on-resistance is REP over the replica's current, and both came from copies that moved with the corner. The copy of IREF that feeds the loop is now cascoded (attempt 3 on the RMS attenuation error). IREF's nMOS diode and every copy of it in kvga_bias sit below cascodes on one gate (VC), so the drains of the diode and its copies stay within a few mV of each other. VC comes from its own copy of IREF and a long diode, and no current through a cascode that it biases, so the state with no current that R21 describes can't hold. An inverter kicks VC at EN, and VC is clamped while EN is low. IRON is now a 1:1 copy of about 100 uA that sinks straight from the pMOS bias line of kvga_ron, and the replica takes three times IRON (300 uA). The reference dividers are 2 um wide and their ratios were refitted over the four locked corners and 64 crossings. The bandgap core has eight HBTs a side, because the kit gives every HBT instance its own 10% area error whatever its Nx, so only more instances average it down.

The pMOS line's own cascode gate (PC) inside kvga_ron sinks 20 uA from VCN, which the line itself biases. That loop can't rest without current, because IRON is forced from kvga_bias and pulls the line down, and the file says so beside the device.

Run: ``signoff sim signoff/genkvga.toml op --corner CORNER`` at commit 247699f and the ron rows of the CI run at that commit, extracted core and schematic loop, with the replica's own pins (see Replica lines). The first cut's figures are from its own op runs, schematic.

.. list-table:: Replica on-resistance and the loop at the four corners
   :header-rows: 1

   * - Corner
     - Replica (ohm um), first cut
     - Replica (ohm um), now
     - IRON (uA)
     - VG (V)
     - REP (mV)
     - Loop phase margin (deg)
   * - tt
     - 1283
     - 1330.9
     - 99.63
     - 0.878
     - 50.90
     - 60.0
   * - ss_hot
     - 1387 (+8.1%)
     - 1355.1 (+1.82%)
     - 99.25
     - 0.939
     - 51.39
     - 77.0
   * - ss_cold
     - 1359 (+5.9%)
     - 1336.0 (+0.38%)
     - 99.31
     - 0.926
     - 51.00
     - 59.8
   * - ff_cold
     - 1210 (-5.7%)
     - 1315.7 (-1.14%)
     - 99.91
     - 0.829
     - 50.80
     - 53.1

Over 64 crossings (ss and ff, -40 and 85 C, VCC and VDD each at 1.08 and 1.32 V, rppd and cap_cmim together at bcs or wcs, hbt at bcs or wcs), run from a configuration of block runs that is not kept (schematic core), the replica stays within -1.67% and +1.87% of tt and the phase margin is at least 52.7 deg (worst at ff, -40 C, VDD 1.32 V). The copy of IREF alone moves -0.44% to +0.58%, against -4.8% to +4.5% in the first cut. The largest term left is the hbt corner (about 1.1% from bcs to wcs), which is VBE in the bandgap fraction and can't be fitted out without a trim. The mirror ratio moves about 0.25% with VDD and the rppd corner about 0.6% through the divider current into REP. The full sweep of ``make crossings`` (below) repeats these figures with the drawn core.

A leg's resistance at 22.8 GHz, over the replica's DC on-resistance, reads 0.861 to 0.898 over the corners and crossings (0.879 at tt), about 2% lower cold than hot, in block runs of one leg and the replica that are not kept. So the legs move about ±2% even with an exact replica. REP stays at 51 mV, because a larger REP moves the replica further from the legs' small-signal resistance.

The stage currents moved a little, because the stage copy is now drain-matched too: +2% at ss_hot, +1.6% at ss_cold, -2.5% at ff_cold, unchanged at tt (3.18 mA). The stage mirror keeps 148 mV of headroom at ss_cold. The VCC current at code 0 at tt is 7.34 mA (op bench).

Wake, from block transients of kvga_bias, kvga_ron and kvga_att that are not kept: IRON settles within 0.5% in 9.5 to 14.9 ns and VBIAS within 1.5 mV in 13.5 to 21 ns. VG comes within 3 mV of its target at 59.5, 40.0, 34.7 and 50.1 ns (tt, ss_hot, ss_cold, ff_cold), against a block budget of 60 ns, so tt has only 0.5 ns in hand. The whole chain's wake row is in the CI table below. VG is held at VDD while EN is low, and the power-down current at ff and 85 C is 0.34 uA.

Mismatch of the replica, over 20 fixed seeds (1 to 20) at tt, from a configuration of block runs that is not kept: 2.68% sigma of on-resistance, against 3.6% for the first cut's loop on the same seeds and the 1.5% that the plan asks for. REP has 1.20 mV sigma. Measured one group at a time on the design before its last two changes, the largest shares were the OTA's input pair (1.5%), the HBTs (1.0%), the load cascodes (1.0%), the load mirror (1.0%), the ratio mirror (0.6%), IRON (0.6%) and the dividers (0.5%). The levers that were left (a larger input pair, longer mirrors, more HBTs) each broke the wake or the phase margin (see the design failures), so the target is not met and stands on the pending list.

Operating point at the four corners
-----------------------------------

Run: ``signoff sim signoff/genkvga.toml op --corner CORNER`` at commit 247699f (chain enabled at code 0, extracted core). The op bench reads VCC alone, without VDD, whose 1.18 mA the wake bench's supply row adds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1, Q2 (mA)
     - Stage reference (mA)
     - IRON (uA)
     - VCC current (mA)
     - VCC minus VBIAS (mV)
   * - tt
     - 3.16, 3.16
     - 0.755
     - 99.6
     - 7.34
     - 326
   * - ss_hot
     - 2.92, 2.92
     - 0.715
     - 99.3
     - 6.82
     - 223
   * - ss_cold
     - 2.78, 2.78
     - 0.679
     - 99.3
     - 6.50
     - 148
   * - ff_cold
     - 3.46, 3.46
     - 0.781
     - 99.9
     - 7.95
     - 413

The stage currents follow the reference with a ratio of 4.1 to 4.5, above the device ratio of 4, because the Nx=4 stages heat more than the reference. The stage mirror's pMOS output (XMPO) has 148 mV at ss_cold against a VDSAT of about 127 mV.

Chain in CI
-----------

The CI run of ``.ci/run`` at commit b634a5a in a fresh clone beside a read-only copy of the shared documents, with an empty HOME, on 8 cores, gives the figures of every locked row at the four corners, all on the extracted core with the package in every bench and the leads in kvga_att. All three configurations ended in SIGNOFF PASS and the three planted faults of the chain and the layout fault of the core were caught. The README's table and the datasheet list the rows. Figures elsewhere in these notes that name commit 247699f come from runs at that commit (see Records outside CI for how its core differs). The ac bench reads:

.. list-table:: ac bench, whole chain, extracted core, CI run
   :header-rows: 1

   * - Corner
     - Steps
     - Range (dB)
     - RMS error (dB)
     - RMS phase (deg)
     - Code 0 gain, 23.6 GHz (dB)
     - Match (dB)
   * - tt
     - 31
     - 30.91
     - 0.120
     - 1.40
     - 11.90
     - -9.70
   * - ss_hot
     - 31
     - 30.49
     - 0.350
     - 3.05
     - 9.17
     - -9.50
   * - ss_cold
     - 31
     - 30.95
     - 0.164
     - 2.36
     - 11.59
     - -9.60
   * - ff_cold
     - 31
     - 31.25
     - 0.260
     - 1.98
     - 14.87
     - -9.86

Every step holds at every corner, which the project's row ``steps_every_corner`` now asks. The other rows read: K at least 4.95 and abs(delta) at most 0.788 (0.5 nH), K at least 4.95 with 0 and 1 nH of supply inductance, loop phase margin 60.0, 77.0, 59.8 and 53.1 deg, idle ringing at most 0.0015 mV, wake 34.3, 26.5, 29.5 and 44.2 ns, no failed function check, 8.63 mA from VCC and VDD at code 0 at tt, and 0.343 uA from VCC and IREF with EN low at ff and 85 C. The P1dB stretch row reads -10.04 dBm at tt, under its -10 dBm, and stands on the pending list.

Mismatch samples at tt (the same CI run, fixed seeds 1 to 10, read from its sample folders with ``scripts/sparams.py``). Every sample keeps 31 steps. The attenuation error is recorded beside the phase error, because only the phase error has a row.

.. list-table:: ac bench, fixed-seed mismatch samples at tt, extracted core, CI run
   :header-rows: 1

   * - Sample
     - RMS error (dB)
     - RMS phase (deg)
     - Range (dB)
   * - 1
     - 0.295
     - 1.85
     - 31.35
   * - 2
     - 0.125
     - 1.53
     - 30.97
   * - 3
     - 0.179
     - 1.89
     - 30.78
   * - 4
     - 0.118
     - 1.57
     - 30.90
   * - 5
     - 0.153
     - 1.05
     - 30.87
   * - 6
     - 0.214
     - 2.05
     - 30.70
   * - 7
     - 0.158
     - 1.23
     - 31.11
   * - 8
     - 0.249
     - 1.39
     - 31.29
   * - 9
     - 0.208
     - 2.05
     - 30.72
   * - 10
     - 0.209
     - 1.24
     - 31.21

Crossings
---------

The configuration ``signoff/genkvga_crossings.toml`` runs the ac bench in every CI run at six crossings where the terms add with one sign: slow transistors cold and fast transistors hot at the low supply, each with the passives (rppd, cap_cmim, hbt) at the opposite end, slow transistors cold with the passives fast and the supplies at 1.32 V, slow transistors cold with cap_cmim slow, the other passives fast and the supplies split, and tt with cap_cmim alone at each end. Its rows are the specification's range, RMS error, RMS phase, reference gain and match, and the project's steps row.

Run: the CI run named under Chain in CI, extracted core.

.. list-table:: ac bench at the crossings of the CI configuration
   :header-rows: 1

   * - Crossing
     - Steps
     - Range (dB)
     - RMS error (dB)
     - RMS phase (deg)
     - Code 0 gain, 23.6 GHz (dB)
     - Match (dB)
   * - ss_cold_fastpass (ss, -40 C, 1.08 V, passives bcs)
     - 31
     - 31.39
     - 0.336
     - 2.98
     - 13.98
     - -9.69
   * - ff_hot_slowpass (ff, 85 C, 1.08 V, passives wcs)
     - 31
     - 30.44
     - 0.365
     - 3.80
     - 9.45
     - -9.75
   * - ss_cold_fastpass_high (ss, -40 C, 1.32 V, passives bcs)
     - 31
     - 31.42
     - 0.356
     - 3.10
     - 14.72
     - -9.67
   * - ss_cold_cap_wcs (ss, -40 C, VCC 1.08 V, VDD 1.32 V, cap_cmim wcs, rppd and hbt bcs)
     - 31
     - 31.03
     - 0.153
     - 1.57
     - 13.74
     - -9.41
   * - tt_cap_bcs
     - 31
     - 31.10
     - 0.183
     - 1.67
     - 12.02
     - -9.83
   * - tt_cap_wcs
     - 31
     - 30.72
     - 0.216
     - 2.06
     - 11.75
     - -9.57

Every row is met, the RMS phase at ss_cold_fastpass_high with it (5.11 deg on the first drawing, the pending row that the arm inductors close). The steps into codes 8 and 24 are the tightest: 1.48 dB at ff_hot_slowpass and 0.54 dB at ss_cold_fastpass_high.

``make crossings`` runs the shortest bench of each block (ac for the attenuator and the amplifier, ron for the loop, op for the bias) at all 128 crossings of process (ss, ff), VCC and VDD (1.08, 1.32 V), temperature (-40, 85 C), rppd, cap_cmim and hbt (bcs, wcs), and at tt with each passive alone at each end. It writes its configuration with ``scripts/crossings.py``.

Results of ``make crossings`` at commit 247699f, extracted core, 134 corners (``build/signoff/genkvga_crossings_full.sim.ac+ron+op/spec/table.md``). Every row holds at every corner, and the sweep found no failure:

.. list-table:: Worst figure of each row over the 134 corners
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Steps, and steps at every corner
     - at least 31
     - 31
     - every corner
   * - Range (dB)
     - at least 30
     - 30.41
     - ff, 85 C, 1.08 V, rppd bcs, cap_cmim and hbt wcs
   * - RMS error (dB)
     - at most 0.5
     - 0.384
     - ff, 85 C, 1.08 V, rppd bcs, cap_cmim and hbt wcs
   * - RMS phase (deg)
     - at most 5
     - 3.81
     - ff, 85 C, 1.08 V, every passive wcs
   * - Code 0 gain, 23.6 GHz (dB)
     - at least 3
     - 7.58
     - ss, 85 C, 1.08 V, rppd bcs, cap_cmim and hbt wcs
   * - Match (dB)
     - at most -8
     - -9.28
     - ss, 85 C, 1.32 V, rppd bcs, cap_cmim wcs, hbt bcs
   * - Loop phase margin (deg)
     - at least 45
     - 50.1
     - ff, -40 C, 1.32 V, rppd wcs, cap_cmim bcs, hbt wcs

Every one of the 134 corners keeps all 31 steps, where 73 failed a step on the first drawing. 16 corners read more than 0.35 dB of RMS error and 4 more than 3.5 deg of RMS phase, all at ff and 85 C with cap_cmim at wcs, against the plan's aim (pending). The replica's on-resistance from the op bench stays within -1.67% and +1.87% of tt over the 134 corners. The sweep took about 15 minutes on 8 cores beside the records of ``make pi-section`` and ``make p1db-corners``.

Real-number model
-----------------

``model/kvga_model.sv`` gives each state's S21 at 22.0, 22.8 and 23.6 GHz, a quadratic through them in frequency, and a wake factor 1 - exp(-(t - t_EN - delay)/tau). A run whose en is high at time zero starts at the enabled operating point, with the wake complete, and a parameter file whose wake line is ``0 0`` holds gains only and refuses an enable edge. The model bench (``scripts/model_bench.py``) makes its own runs at each corner: the ac sweep of the 32 codes at the three frequencies, then one transient of the chain (trapezoidal, 1 ps at most) from the enabled operating point that walks the codes in Gray order, one bit a slot, 3 ns a slot and 5 ns after a change of A3 or A4, 102 ns in all, at 22.8 GHz and -40 dBm. It writes the gains into a parameter file with no wake, runs the model in Icarus on the same stimulus, and prints the largest difference in dB over the 32 states, each level taken over the last 1 ns of its slot, less the 50 ps edge. The wake of the model is fitted by the wake bench's post script, to code 0's envelope over the first 40 ns after the enable edge, and printed beside the wake time (wake_tau_ns, wake_delay_ns), so it still comes from a run that CI makes at the same corner.

Run: the CI run named under Chain in CI, extracted core.

.. list-table:: Model against transistors, and the model's wake from the wake bench
   :header-rows: 1

   * - Corner
     - gain_error_db
     - Worst code
     - tau (ns)
     - Delay (ns)
     - Model bench run (min)
   * - tt
     - 0.184
     - 6
     - 0.89
     - 12.09
     - 7.2
   * - ss_hot
     - 0.189
     - 20
     - 1.45
     - 12.47
     - 6.8
   * - ss_cold
     - 0.285
     - 20
     - 1.79
     - 13.30
     - 7.0
   * - ff_cold
     - 0.190
     - 6
     - 0.52
     - 11.99
     - 6.3

In the first CI run of this design, with the walk at -30 dBm, every code read 0.1 to 0.2 dB below the model in the same direction, which is compression, and the row read 0.24 to 0.43 dB. What is left at -40 dBm is settling: code 6 follows the 4 dB bit's change in a 3 ns slot and code 20 the 8 dB bit's in a 5 ns slot. ss_cold is the tightest, 0.015 dB inside the row.

The single pole follows only the first rise of the wake. The chain then overshoots and settles over tens of ns, so the fitted model comes within 0.5 dB long before the wake row's figure. Use the wake row, not the model, to choose the hold.

The planted fault draws the first stage's feedback resistor RF1 with a length of 11.7 um in the schematic in place of 1.17 um. The gain rises and the input no longer matches, which the model's parameters carry, and the match row catches it at every corner (the faults check of the CI run). RF2 drawn ten times too long was tried first. It raised the gain but left the match at -9.69 dB, so only the steps and RMS error rows moved, and it was not kept.

Wake sequencer
--------------

The self-checking testbench (``tb/kvga_seq_tb.sv``) runs kvga_seq around the model with a nominal parameter file (``tests/cases/kvga_model_nominal.txt``: 1 dB a code, an 8 ns wake time constant and 15 ns of delay). Its cases are reset, reset while released, enable with no frame strobe (att must stay 5'b11111), holds of 0, 1, 24 and 63, frame strobes before, during and after the hold, a frame on the release edge, and en falling during the hold and after release. The inputs change on the falling clock edge, and att is checked twice a cycle against the testbench's own reference of the ports. Three instances of the model (att, the latched code and 31 dB) check that the output never exceeds the latched code's level, nor 31 dB during the hold. The reset test (``tb/kvga_seq_reset_tb.sv``) holds every input but clk and rst_n unknown during reset and counts every unknown output bit from the first edge after its release.

The planted logic fault removes the reset of the latched code. The testbench then reads 98 failures (75 in the case that enables before any frame strobe, where att stays 5'b00011) and the reset test 80 unknown outputs.

The flow (``flow/run.sh``) takes kvga_seq through OpenROAD-flow-scripts on sg13g2_stdcell with CORNERS = slow fast, a hold margin of 0.1 ns and a 5 ns clock, and times the routed design at both Liberty corners with a 5% derate both ways. It ran in about 1.5 minutes: no violation after detailed routing, setup slack 2.350 ns (slow corner, hold[1] to count[2]) and hold slack 0.125 ns (fast corner, between the two synchroniser flip-flops), the same in three runs. The routed block has 125 cells besides fill (19 flip-flops), 1,885 um2 of cells at 48% utilisation. The router's count of violations leaves out the LEF58 via enclosure rules that it does not apply (DRT-0349), and KLayout's DRC of the routed block was not run. The flow's own ``make lvs`` fails as installed, so it is not run. The flow reads the clock period for synthesis from a line of the form ``set clk_period 5.0`` in the constraints, and the first run, without it, synthesised with a delay target of 0 ps (the figures did not change when it was fixed).

en is asynchronous. Its fall clears the synchroniser at once, so the next state of att changes between clock edges, and the constraints leave paths from en untimed. A flip-flop of att that resolves late can only read the latched code's bit or 1, so the attenuation never falls below the latched code.

Records outside CI
------------------

Each is a make target that runs outside CI, on the extracted core, with at most two simulations at a time, at commit 247699f unless said otherwise. The core at that commit lacks the Metal4 join between N5's outer ground strap and the plane beside it (Supply, ground and leads), which the present core has. The CI runs at 247699f and at b634a5a read the chain's rows within 0.0003 dB of RMS error, 0.002 deg of RMS phase and 0.002 dB of match, and every other row of the datasheet's table the same to four digits but the core's range at tt (30.91 and 30.90 dB) and its worst ground path (0.2687 and 0.2613 ohm). The records below were not run again at b634a5a.

``make p1db-corners`` runs the p1db bench at the four locked corners. The stretch row asks for -10 dBm at tt only. It reads -10.04, -13.04, -11.60 and -6.85 dBm at tt, ss_hot, ss_cold and ff_cold, against -7.26, -10.46, -9.10 and -4.07 dBm on the first drawing, about 2.8 dB lower, which is the 1.5 dB of code 0 gain lost to the supply feeds, the leads, the arm inductors and the kit's device capacitance, and more compression in the stages behind it. The tt figure misses the stretch row by 0.04 dB and stands on the pending list. The bench now steps from -40 to -14 dBm in seven runs.

``make mismatch-yield`` runs the ac bench at tt with fixed seeds 1 to 300 (71 minutes) and reads every sample with the project's own S-parameter code. It was run on the first drawing of the core, before the ground plane, the arm inductors and the leads, and not on this design: 291 of the 300 samples met every ac row at once (yield 0.97). The failing samples were 18, 231 and 236 (a step out of 0.5 to 1.5 dB only), 35, 122, 124 and 200 (RMS error 0.50 to 0.64 dB only), and 132 and 186 (steps, RMS error 0.66 and 0.65 dB, and RMS phase 5.55 and 5.16 deg). Every sample that missed the RMS error had a range of 31.4 to 31.7 dB, which points to a common scale of the bits, such as the replica's own mismatch, but the cause was not traced. The ten samples of CI on this design read at most 0.295 dB and 2.05 deg (Chain in CI). The record stands on the pending list until it is run again. With the merged extraction each transistor of the core takes one mismatch draw for all its copies, with the kit's sigma for its whole area.

``make noise``, ``make iref`` and ``make switch`` give the datasheet's noise figure, IREF sensitivity and switch figures, each from ``signoff sim`` of a configuration that ``scripts/records.py`` writes into ``build/records/``. The noise figure at code 0 reads 4.71 dB at tt and 3.45 to 5.89 dB over the corners at 22.8 GHz. The iref record scales the benches' IREF source, 100 uA with 1 Mohm across it, so slightly less than 100 uA enters the pin. With the source 1% high the replica falls 0.95% and the RMS error at tt falls by 0.015 dB, and with the source 1% low it rises 0.97% and the error rises by 0.040 dB. The switch deck measures ten 2 um fingers fed through 5 kohm, Ron at 1 MHz with the channel at 0 V and the gate at the corner's VG from the chain, and Coff at 22.8 GHz with the gate at 0 V: 223 to 238 fs over the corners.

Attempts on the RMS attenuation error
-------------------------------------

The row ``rms_atten_error`` (at most 0.5 dB) was missed at ff_cold by the first cut.

1. First cut, as built: 0.250, 0.481, 0.313 and 0.676 dB at tt, ss_hot, ss_cold and ff_cold (schematic, the first CI run).
2. Cascoded copy of IRON in kvga_bias, gated from IREF (block runs, not kept). It held IRON to 1.15% over the corners, but its gate load on IREF slowed IRON's wake to 44 to 83 ns, so it was not kept.
3. Cascodes on IREF's diode and every copy, biased from a copy of their own (``Constant-Ron loop`` above), with the pi sections on equal rppd shares, the line legs reordered, and the core drawn and centred on its extracted netlist. The row is met at every locked corner on the extracted core (table above), and the row leaves the pending list.

Attempts on the steps and the cap_cmim term
-------------------------------------------

The project's rows ``steps_every_corner`` (chain and crossings) ask for every step within 0.5 to 1.5 dB at every corner and crossing. The carry steps take the difference of a pi bit and the line bits below it, and the line bits follow cap_cmim while the pi bits no longer do.

1. The line retrimmed on the leads with less cap_cmim (plates from 334 to about 240 um2), on the design before the arm inductors: the 1, 2 and 4 dB bits moved 6.3%, 9.8% and 5.2% from cap_cmim bcs to wcs, ss_hot read 28 steps and ss_cold 0.594 dB of RMS error (ac bench, extracted core).
2. The same knobs with the pi bits' arms and legs solved together, and the spread of every bit from cap_cmim bcs to wcs as a term of the solve: the spread's sensitivity to every capacitor and spiral was under 0.01 dB a step against 0.29 dB on the 2 dB bit, so the solve could not trade it away. It centred the bits at tt and left ss_hot at 0.471 dB and 30 steps.
3. The line bits set 2.5% and then 1.2% high at tt, to centre their spread over the corners: ss_hot came to 0.245 dB and 31 steps, but ff_cold read 0.399 dB and 29 steps and ss_cold_fastpass_high 0.496 dB and 28 steps. The legs' finger widths then set the line bits on their weights, with the 8 dB bit 0.4% low: every step holds at the four locked corners and the six crossings of the CI configuration (as landed), with the steps into codes 8 and 24 at 1.48 dB at ff_hot_slowpass and 0.54 dB at ss_cold_fastpass_high.

The spread itself stays: N2 and N4 carry no leg and take nearly all their capacitance from cap_cmim. Lowering it further needs capacitance on those nodes that does not follow cap_cmim, for example the off capacitance of switches that stay off, which was not tried.

Plan targets not reached
------------------------

These are targets of the plan, not rows of the specification. Each stands on the pending list with its best figure.

- The replica's mismatch is 2.68% sigma against 1.5% (``Constant-Ron loop``), measured before the replica's own pins.
- The design aims at 0.35 dB and 3.5 deg RMS at every corner and crossing. At the locked corners the worst figures are 0.350 dB and 3.05 deg (ss_hot), at the six crossings of the CI configuration 0.365 dB and 3.80 deg (ff_hot_slowpass), and over the full sweep of 134 corners at commit 247699f 0.384 dB and 3.81 deg (Crossings).
- In the CI run at tt and 22.8 GHz the bits sit within 1.1% of their weights, but the 1 and 4 dB phase steps read 0.31 and 0.87 deg against budgets of 0.2 and 0.5 deg.
- kvga_att's input return loss between 50 ohm ports is 11.9 dB at worst (code 18, 22.8 GHz, tt) against 17 dB. The line was trimmed for the bits, and the chain's match row holds.

Design failures
---------------

Bias and amplifier
~~~~~~~~~~~~~~~~~~

- The pMOS stage mirror was first 40 to 160 um wide. At 0.15 V of output headroom (ss_cold) it passed only 0.5 to 0.6 of its diode current, and the diode's gate drop left the HBT mirror below it at 0.19 V. The mirror is now 640 um at 0.5 um. The rest of the ss_cold loss (12%) comes from the output resistance at 0.15 V and is carried in the gain budget.
- Q1's base was first tied to IN, which sits at DC 0 V through LIN, so the stage lost its bias. An input block (470 fF) was added inside kvga_amp and tuned as the series capacitor of the input match.
- At the ss_hot and ss_cold operating points ngspice prints "The temperature limiting function received NaN" once for the self-heating HBTs. The operating point converges through gmin stepping and the transients run cleanly, so the warning is left as it is.
- IRON first came from an Nx=1 and Nx=8 npn13G2 pair. The kit draws 10% area sigma for every HBT instance, so IRON had 10.9% sigma over 40 fixed seeds, and every switch's on-resistance followed it. In the ac bench's mismatch samples the range ran from 28.4 to 34.5 dB. IREF now enters an nMOS diode with long (3 um) copies, which gives 0.68% sigma over the same 40 seeds.
- With 4 um nMOS copies and a four times stage copy, IRON settled in 26 to 30 ns and VG in 76 ns at ss_hot. Shorter copies, a two times stage copy and start kicks onto the pMOS gate lines fixed it.
- A stage copy at 1 um against a 3 um diode moved the stage current 12% low at ss_cold. Every copy of IREF now has the diode's length.
- A short IRON pMOS diode ran at a high overdrive and pushed the nMOS copy below it into triode at ss_hot (IRON 10 to 20% low). The diode is now 40 squares wide.

Attenuator
~~~~~~~~~~

- Switch capacitances from the usual per-micron figures gave the wrong sign of phase step, because an on leg has more capacitance than an off leg when its gate floats behind 5 kohm. The switch two-port was measured at the loop's gate level and those figures went into the ideal line.
- DC returns of 20 to 100 kohm on each leg node loaded the line through the rppd substrate capacitance, and the RMS error rose to 0.26 dB. The leg nodes now return through the line inductors to the two returns at the pi nodes.
- The pi shunt rppd were first shorter than the 0.5 um minimum length (rule Rppd.e). They were widened to 10 and 16 um.
- The first equal-share pi sections kept the line on 1 um fingers for the replica and moved the 16 dB bit by +0.23 dB and -3.5 deg, because the narrow-width effect moved the loop's target. Every switch of the core now has fingers near 2 um, so each leg is the replica's on-resistance times its finger count ratio.
- A line trim that looked only at codes 1, 2 and 4 pushed the pi bits to 8.15 and 16.47 dB. The line and pi sections are now trimmed together over all 31 states.
- With the legs of the 2 and 4 dB bits interleaved (4, 2, 4, 2 and 1 dB on N1 to N5), codes 6 and 7 read -2.3 and -2.5 deg at tt although every single bit's phase was nulled. A wave reflected between a 2 dB leg and a 4 dB leg 45 deg apart travels 90 deg there and back, which turns the product of the two reflections into lag. A bit's two legs cancel their interaction with any leg outside their span but not with a leg between them. The legs now sit as 4 dB on N1 and N3, 2 dB on N3 and N5 and 1 dB on N5, and N2 and N4 carry capacitors only. The RMS phase at tt fell from 2.09 to 1.52 deg on the schematic.
- Centred at tt alone on the drawn core, the pi sections needed more lag, and the trim took the tails down to 131 and 160 fF. With a tail's reactance a large part of its leg, the 16 dB bit then spread 0.6 dB and 3.3 deg over cap_cmim, and rms_atten_error read 0.594 dB at ff_cold. The bridges and shunt legs were then sized so that both pi bits sit in the middle of their spread over the corners (both 0.14 dB high at tt).
- No resize of the present pi topology held a pi bit within 0.1 dB and 1 deg over cap_cmim on the drawn core. With tails far too large to act, the 16 dB section leads 23 deg and the 8 dB section 9 deg, all from the bridge's off capacitance and coupling across a high series arm. Towards a matched pi with a smaller bridge the lead falls, but the loss falls to 14 to 15 dB and S22 to -8.1 dB. A lag that does not follow cap_cmim (a capacitance at M8 and M16 that only shows when the bridge is off, or a 16 dB bit of two sections) needs a change of topology and is left open.


Constant-Ron loop
~~~~~~~~~~~~~~~~~

- A plain nMOS copy of IRON let the replica current move by 12% over the corners with the drain voltage of the pMOS line. Stacked nMOS copies and a cascoded pMOS mirror into REP cut this to 1.4%, and the cascode's own feed copy had to be stacked too.
- At ss_hot the output pMOS has only 0.16 V and the loop gain fell. The loop's systematic offset (about 2 mV) was taken into the divider ratios, which were fitted over the four corners.
- The first wake of VG took 90 to 240 ns. The pMOS bias line now carries five times IRON and EN kicks IRON and the first-stage output.
- The replica's mismatch sigma was first 4.6%. Four separate HBTs a side in the bandgap core and longer lower nMOS in the IRON copies brought it to 2.6%.
- VG dipped 65 to 84 mV for 20 to 36 ns on every code change, because the switch gates charged from 1 pF of decoupling. The function bench then read code 16 at 14.99 dB against 15.93 dB in .ac. VG now carries 20 pF, and the dip is 4 to 7 mV at every corner. The Miller-compensated OTA could not drive 20 pF (crossover 8 to 9 MHz at ss_hot, wake 73 to 86 ns), so it was replaced by cascode compensation.
- With the faster loop, VG crashed 150 to 250 mV below its target in the first few ns after EN, because the bandgap and cascode lines were not yet valid. An RC delay now releases the OTA 4 to 7 ns after EN, the cascode line is held at VSS while EN is low, and a kick onto the pMOS bias line speeds the start.
- With 8/3 um bottom devices below the cascodes, IRON stayed 2.2% low at ss_hot, because their overdrive gives a slope of 40% a volt at 0.45 V of drain. They are now 12/2.25 um with wider cascodes.
- The cascode gate VC first settled in 33 to 48 ns, IREF waited for it, and VG dipped 85 to 180 mV. VC now has its own 25 uA copy and a kick from EN.
- With a 1.2 pF kick on IRON, VG dipped 110 mV at ss_cold, because the OTA was released before the replica current was valid. The kick is 1.5 pF.
- An output stage matched in density to the load, or cascoded, cut the offset but took the phase margin to 19 to 36 deg. Longer replica mirrors made VG limit-cycle by 500 mV at wake. Speed-up capacitors across the dividers with a larger input pair reached 1.54% sigma and 76 deg, but VG fell to 0.3 V at wake with REP at 1 V, because the capacitive ratio differs from the resistive one and P starts tens of mV off. None of these was kept.
- Sixteen HBTs a side cut their share of the mismatch to 0.65%, but VB charged its larger junction capacitance too slowly and VG dipped 172 mV at ss_cold (wake 75 ns). Eight a side at the old current moved VBE's slope and widened the corner spread to 2%, so the bandgap pMOS were doubled with them.
- An 80/1 um input pair reached 1.67% sigma, but the pole of its gate capacitance on the 18 kohm divider node took the phase margin to 35 deg at ff_cold.


Layout
~~~~~~

- A Tcl procedure named ``port`` shadowed Magic's own ``port make``. It is named ``pin``.
- A ground via stack landed on the gate wire of a 16 dB shunt switch where it crossed the substrate tie. The stacks are placed clear of every wire that crosses the tie.
- Uneven finger widths left slivers on the gate metal, so every finger width is a multiple of 10 nm. Without its upper gate contact the generator centres a device 0.095 um higher, which the script allows for. The generator puts the small drivers' gate contact closer than the script expected, which broke Metal1 spacing until the wires were moved.
- rppd drawn with ``vias 0`` has Metal1 pads under the minimum area, so pads are painted over them. A series rppd whose pSD overlapped the bridge's gate made stray devices, so it was moved up.
- A full Metal4 ground plane broke the 30 um slit rule (Slt.c.M4). Ground runs on Metal4 straps.
- The bridges first coupled their arms by 14.1 fF (IN to T8). Drain and source bars on either side of each device and 25% contact cover brought it to 4.1 fF. A comb of Metal2 stubs was worse (6.5 fF). Most of what is left is inside the device, on the contacts of each finger.
- N5's second leg first shorted the 16 dB section's gate wire to VSS. N4 and N5 moved 1.5 and 3 um left.
- A 1.86 um cap_cmim failed LVS against the 2.0 um that the generator draws at least. The end pads at T8 and OUT are 2.0 um.
- N5's outer ground strap ended 0.21 um from the plane column beside it, a 20.8 um slot between two VSS shapes that broke Metal4's space beside a wide line (M4.e, 0.24 um; M4.f, 0.6 um). The kit's deck, as signoff runs it, and its run_drc.py reported no error for it. A strap within 0.6 um of a plane piece is now joined to it.


Benches
~~~~~~~

- ngspice's d_cosim loads one Icarus simulation a session and can't rerun it after a reset. The co-simulation wrapper carries two sequencer channels, so the wake and idle benches run two chains in one transient.
- ivlng takes the first top-level module for its ports and hung without one. The Makefile names the top module.
- Any XSPICE device sets trtol to 1, which doubled the time steps. The transient decks set ``xtrtol=7``, because the bridges only add breakpoints.
- Linear resampling of the 2 ps transient lost 0.06 dB of envelope and moved a known wake time by 0.3 ns. The envelope code uses cubic Hermite resampling, which keeps within 0.002 dB.
- The p1db reference at -30 dBm was already 0.15 dB compressed. The sweep now starts at -40 dBm.
- The configuration first set reltol to 1e-4 for every simulation. The wake bench took 31 minutes at tt and hit signoff's default time limit. At the default reltol a 12 ns probe of the same deck ran 2.4 times faster, and the whole wake bench at tt took 8.3 minutes, so reltol was left at its default.
- The idle figure (about 0.1 uV) is far below 1 mV, which signoff takes for a missing unit prefix. The bench lists it under ``as_printed``.
- The op bench read the replica's current from XMREP by name, which the extracted core splits into four fingers under other names. It now takes the replica's current on the loop's side of REP, from the cascoded mirror and the divider.
- Icarus 13 overrides a string parameter of an instance only with a literal, a macro or ``-P`` on the top module, so the model's parameter file reached neither bench as a parameter of the parent. Both testbenches pass the file name in a macro.
- Three model instances in the sequencer's testbench each stepped their own wake every 50 ps, so their outputs were compared at different instants and read as false failures. The testbench moves the carrier by 1 Hz before each check, so every instance updates at the same time.
- The Touchstone writer took the core as extracted only when its netlist said "extracted by Magic", which the merged netlist does not. It now takes any netlist of the core that says it was extracted.

Supply, ground plane and floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- With no capacitor between VCC and VSS in the IP, K_min at tt read -0.13 with 0.5 nH of supply inductance and -0.32 with 1 nH. Each load now has its own damped bypass, the feeds sit 10 ohm apart, and VDD has a damped bypass of its own.
- With all six line spirals in one row above the core, the end sections' leads ran 170 to 220 um and took about 166 of the 218 pH of the first section, and the trim pushed XL1 below the smallest two-turn spiral and XCN1 to the kit's smallest capacitor. The end sections' spirals now stand in columns beside the core.
- With the port spirals held fixed, the line could not bring the 1 dB bit above about 0.96 dB. They are trimmed with the line.
- The pi sections' arm leads first came from a guess of 20 and 30 um. The floorplan put them at 131 to 174 um, which moved the 16 dB step by about -11 deg and the 8 dB step by -5 deg until the arm spirals were trimmed down (557 to 319 pH and 148 to 63 pH).
- The line alone moved the 1 and 2 dB bits by less than 0.04 dB a step of any capacitor or spiral, while the 2 dB bit read 5% high and the 1 dB bit 6% low. The legs now trim each bit with their finger width (1.87 to 2.13 um).
- N5's outer source pad first ran to the end of its strap and shorted the 16 dB section's gate wire on Metal3, and LVS showed every gate net on VSS. The pads stop at the tap.
- LVS refuses two port names on one net, so the replica's feed (REPF) reaches its drain through a short rppd, and REPS is its own net in the core, joined to VSS in kvga_att at the pin.
- With several VSS labels, signoff's rc extraction keeps one as the port and treats the rest as plain nodes. The ground check extracts once for each pin with the other labels erased.
- The first leg source pads, 5 um tall, read 0.345 ohm at N5, because Magic counts 9 ohm a via cut. Pads 14.5 um tall read 0.25 ohm. Wide plane holes at every riser cut the pi straps (0.347 and 0.326 ohm at the T8 and T16 pads), so wide holes are used only inside the line, and clearing the band under the pi islands left three VSS pins unconnected until only the line islands were cleared.
- Magic's ext2sim writes into the working folder, so two resistance extractions running at once shared their files. Each runs in a folder of its own.
- signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, so the ground check compares its capacitor count and ports with that netlist.

Pi sections with arm inductors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The kit's cap_cmim generator draws at most 30 um a side, so a 12 by 33 um tail came out 12 by 30 and failed LVS. The tails are 13.2 by 30 um.
- The finger-merge script held the core's ports in a fixed list, so every new pin stopped the merge until it was added there.
- With the arm at its old 263 ohm, the 16 dB step stayed near +1.7 to +2.0 deg as L rose from 1.0 to 1.4 nH, because omega L / R passed 0.5. The arm was made 28% more conductive, and about 0.6 nH then nulled the step.
- Offsets of the section alone against the chain, read from the old design, did not carry into the chain (+6.9 deg in the section against -0.2 deg in the chain at 16 dB), so the arms are trimmed on the chain and the section bench is used for spreads only.
- The drawn arm pins added lag that the estimate with the node split in the netlist did not have, and the 16 dB spiral came down below C R squared, as the inner node's C Ra Rb says it should.

Device capacitance and the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The arm inductors were first sized with ``pre_layout=0``. The switch comparison showed that Magic finds almost none of the gate-to-contact capacitance that this setting removes, so the core is now merged with ``pre_layout=1`` and the arms were trimmed again.
- The model bench included the bench fixture after signoff's header, so the fixture's default of ``lsupply`` overrode the corner's value, and a run meant at 0 nH ran at 0.5 nH with no bypass (18.7 dB of gain, 1.67 dB of model error). The fixture now comes first.
- The tails first returned to VSS through 20 kohm, as every switch terminal had, which with 0.6 pF took 12 ns to settle after a code change. They return through 2.5 kohm, and the line's two returns through 5 kohm.

Benches after the CPU cut
~~~~~~~~~~~~~~~~~~~~~~~~~

- With the walk of the function bench 5 ns after the release, the change from code 31 to code 0, which switches every gate and dips VG by 7 mV, had not settled when code 0's level was read (55.6 to 57.5 ns, 0.5 to 0.8 dB low at ss_cold), so every walk code read about 0.6 dB low and five checks failed at ss_cold in CI. Code 0 now holds for 10 ns.
- At -30 dBm the chain with the leads compresses 0.16 to 0.2 dB at code 0, which the linear model can't carry, and with the 3 ns slots of the Gray walk the model bench read 0.24 to 0.43 dB in CI against 0.3 dB. The walk now runs at -40 dBm, the level the p1db bench takes as linear, and reads 0.18 to 0.28 dB. ss_cold is the tightest, at code 20, the first 5 ns slot after the 8 dB bit turns off.

Datasheet and CI
~~~~~~~~~~~~~~~~

- The datasheet gave IREF as 100 uA into the pin, but ``kvga_reference`` puts 1 Mohm across the bench's 100 uA source, so slightly less enters the pin, and the iref record's "1% high" and "1% low" scaled that source. The datasheet said the error falls with IREF high, which does not carry over to the pin. It now gives the source as the benches have it and the effect without a direction.
- The datasheet said the sequencer keeps the channel from full gain, called ff_cold the slowest corner and said nothing of the ground. Runs of the chain that are not kept showed a code change from 15 to 16 passing within a few dB of full gain, a longer wake at 85 C with both supplies at 1.32 V, and K below 1 with a ground inductance shared with the ports' returns. The datasheet now states each.
- .ci/run installed pytest and numpy with pip into whatever python3 came first on the PATH. Debian's python3 refuses that (PEP 668), and the layout scripts took pya from the tools' own Python through PYTHON_EXE. .ci/run now makes ``build/venv``, installs pytest, numpy and klayout there, and runs with it first on the PATH and as PYTHON_EXE. The first such run failed the three rows of the routed sequencer, because OpenROAD-flow-scripts runs python3 from the PATH and the bare environment had no yaml. The environment now sees the system's packages, and .ci/run installs python3-yaml.


CI time
-------

CI must fit a machine with 2 cores within its two-hour limit, so the chain's configuration is held to 160 CPU-minutes of runs and .ci/run to 25 minutes on 8 cores. The last CI run of the drawn core before this work took 46.1 minutes, with about 250 CPU-minutes of runs (wake 70, idle 62, model 66, function 30). The benches were cut to what their rows need: the wake bench stops at 151 ns, where its window ends (the enable edge at 0.975 ns), and fits the model's wake itself; the idle bench starts from the enabled operating point, steps the codes at 5 ns and reads 35 to 85 ns; the function bench holds for 8 cycles, past the slowest wake of the locked corners, and holds code 0 for 10 ns after the release; the model bench walks the codes in Gray order from the enabled operating point, with no wake transient of its own; and the p1db bench steps from -40 to -14 dBm in seven runs in place of twelve. The drawn core's and the crossings' configurations and the tests now run side by side before the chain's, which takes every core.

The first CI run of this design (at commit 51264b1) took 29.2 minutes, with 163.0 CPU-minutes of the chain's runs, and failed its function and model rows at ss_cold (see the design failures). The CI run at commit 247699f, in a fresh clone beside a read-only copy of the shared documents with an empty HOME on 8 cores, took 20.3 minutes (1,219 s) and was green, and the chain's runs added up to 124.5 CPU-minutes. The short configurations and the tests took 1.6 minutes, the chain's rows 17.3 minutes and its faults 1.1 minutes, and the rest is the installs and the build. The sums are of each run's time from its folder, the first file written to the last. The runs were faster than in the first run of this design (wake 11.5 to 12.2 minutes against 14.3 to 16.3). The cause was not traced: between the two runs the design changed only in the DC returns of the tails and the line, the leads of the arm spirals and the 8 dB legs, and the first run's machine carried a few runs of about 10 s beside it.

.. list-table:: Timeline of the chain's runs in that CI run, from their folders
   :header-rows: 1

   * - Bench
     - Starts (min)
     - Ends (min)
     - Each run (min)
     - Sum (CPU-min)
   * - wake, 4 corners
     - 0
     - 11.5 to 12.2
     - 11.5 to 12.2
     - 47.2
   * - model, 4 corners
     - 0
     - 6.3 to 7.2
     - 6.3 to 7.2
     - 27.3
   * - idle, 4 corners
     - 6.3 to 7.3
     - 11.7 to 12.5
     - 4.8 to 5.5
     - 20.9
   * - function, 4 corners
     - 11.5 to 11.8
     - 14.4 to 14.8
     - 2.9 to 3.1
     - 11.9
   * - ac, 4 corners and 10 samples
     - 12.0 to 13.5
     - 12.5 to 14.0
     - 0.4 to 0.6
     - 6.2
   * - stability, 4 corners at 0, 0.5 and 1 nH
     - 13.7 to 14.8
     - 14.1 to 15.4
     - 0.4 to 0.7
     - 5.9
   * - p1db, tt
     - 14.2
     - 17.3
     - 3.0
     - 3.0
   * - flow, logic, ron, powerdown
     - 14.1 to 14.3
     - 14.1 to 16.0
     - 0 to 1.6
     - 2.0

A second CI run at commit cc9d939, after the documents, the datasheet table's code and the records' scripts had changed, took 18.2 minutes (1,089 s) with 104.8 CPU-minutes of the chain's runs, every configuration in SIGNOFF PASS and every row's figure the same as at 247699f. Nothing else ran on the machine during that run. A third run at commit 97b82d8, which changed only documents, took 21.5 minutes (1,291 s) with 132.3 CPU-minutes and the same figures, so the same work varies by about a quarter from run to run on this machine. A fourth run at commit 8d685f1, which changed only documents and the title of the wake plot, in a fresh clone beside a read-only copy of the shared documents with an empty HOME on 8 cores, took 10.9 minutes (651 s) with 65.2 CPU-minutes of the chain's runs (wake 23.0, model 14.6, idle 9.7, function 7.5, ac 4.2, stability 3.6, p1db 1.6, rest 1.2), every configuration in SIGNOFF PASS, 266 tests passed and every row's figure the same as at 247699f. The runs took about half as long as before; the cause was not traced. A fifth run at commit 3f10215, after .ci/run moved its Python packages into ``build/venv``, in a fresh clone with an empty HOME and a PATH of the system's own folders (so python3 is Debian's 3.13) on 8 cores, took 11.0 minutes (662 s) with 56.2 CPU-minutes of the chain's runs (wake 20.2, model 13.5, idle 8.0, function 5.6, ac 3.4, stability 3.1, p1db 1.5, rest 1.0), every configuration in SIGNOFF PASS, 266 tests passed, the pending list printed, and every row's figure the same as at 247699f. A sixth run at commit b634a5a, after the core's Metal4 join, is the run named under Chain in CI: in a fresh clone beside a read-only copy of the shared documents, with an empty HOME and a PATH of the system's own folders, on 8 cores, it took 13.6 minutes (819 s) with 70.4 CPU-minutes of the chain's runs (wake 25.4, model 16.5, idle 10.0, function 7.2, ac 4.2, stability 4.0, p1db 1.7, rest 1.3), every configuration in SIGNOFF PASS, 266 tests passed and the pending list printed, and the datasheet's three plots of errors and wake are drawn from it. A seventh run at commit 61b9130, which changed only documents and the pending list, in the same way, took 12.8 minutes (771 s) with 65.3 CPU-minutes of the chain's runs (wake 23.2, model 15.8, idle 8.5, function 6.9, ac 4.0, stability 3.9, p1db 1.7, rest 1.3), every configuration in SIGNOFF PASS, 266 tests passed, the pending list printed, and every row's figure the same as at b634a5a. On 2 cores the chain's runs take about an hour, inside the two-hour limit. ``make crossings`` took about 15 minutes on 8 cores beside other records.
