Design review
=============

The plan was reviewed before design work by arithmetic and reading alone, with no simulation: ABCD and hybrid-pi arithmetic, the corner factors of the kit's models, and the sequences of the wake logic, worked step by step for concrete cases. The table keeps every case that failed the plan, its severity, the change made, and the test or run that now covers it. A second reading of the plan against the specification added case S1. The corner closure that followed the first cut gave R16 to R23, and a review of the landed chain with the core drawn gave R24 to R30 and R35. R16 to R19 come from runs of the first cut (its ac bench at corners that change only cap_cmim, and single-device decks of its switches at each locked corner), and R20 to R23 from reading the changed plan against those runs with the ideal-line script and ABCD arithmetic. Where a covering part is not built yet, the case stands on the pending list (``signoff/pending``) until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single shunt leg that gives 4 dB is 42.7 ohm on a 50 ohm line and reflects 0.37 whatever surrounds it. With the 1 and 2 dB bits on one node and the 4 dB bit on the next, code 7 gave S22 of -7.2 dB and 6.07 dB of attenuation.
     - high
     - No leg gives more than about 2 dB. The 1 dB bit is one leg, the 2 and 4 dB bits two legs each, every leg on its own node of a line of about 45 deg sections, so the reflections of a bit's legs cancel. The 8 dB pi sits at the input.
     - Rows ``steps``, ``rms_atten_error`` and ``match``, and the ideal-line note (``doc/ideal_line.py``).
   * - R2
     - A shunt leg's loss goes as 1/R. Legs of rppd move about 11% over the resistor corners, and legs that are mostly switch follow the switch's on-resistance (1.42, 1.22 and 0.78 times typical at ss_hot, ss_cold and ff_cold), about 0.6 dB RMS.
     - high
     - Each leg is a switch alone, and every switch gate swings to VG, which a loop sets so that a replica switch has a fixed absolute on-resistance.
     - Rows ``rms_atten_error``, ``atten_range`` and ``ron_loop_margin`` at every corner, and the recorded ac runs at ss_hot and ff_cold.
   * - R3
     - Bit phase steps of 0.5 to 3 deg with one sign give 4.56 deg RMS, and 2.3 deg of pulling between the amplifier and the attenuator takes the total past 5 deg at typical.
     - high
     - Bit phase budget of 0.2, 0.3, 0.5, 0.8 and 1.0 deg, attenuator input return loss of 17 dB and second-stage output return loss of 15 dB.
     - Rows ``rms_phase_error`` and ``rms_phase_error_mismatch``.
   * - R4
     - At 2 ps, gear order 2 makes every reactance 2.7% large, so a transient reads the chain as at 23.4 GHz, about 0.5 dB from .ac.
     - high
     - Benches compared with .ac (model, p1db) use trapezoidal integration at 1 ps or less. Benches that compare levels within one run keep 2 ps.
     - The Q-15 tank known-answer test in ``tests/``, and row ``model_agreement`` (not built yet).
   * - R5
     - With a hold of 4 cycles the code is released while the bases are still short of bias, so a sequencer that ignores hold still passes the 25 dB check.
     - medium
     - The function bench holds for 8 cycles after the synchroniser, which releases the code about 51 ns after EN, past the slowest wake of the locked corners (44.2 ns at ff_cold), and checks the whole hold against the released code 0 level. It held for 24 cycles until the CPU budget of R35.
     - Row ``function``.
   * - R6
     - An idle window 30 to 50 ns after EN watches an amplifier that is not yet biased and has nothing to excite it.
     - medium
     - The idle bench starts from the enabled operating point, so the amplifier is biased from the start, steps the code at 5 ns as a kick, and reads 35 to 85 ns at code 0 and at the code with the worst attenuator input reflection. It ran from the enable edge to 200 ns until the CPU budget of R35.
     - Row ``idle_ringing``.
   * - R7
     - The mirror ratio is Ic = N Iref / (1 + (N + 1)/beta), and beta runs from about 360 at ss_hot to 3200 at ff_cold, so ss_hot loses about 1.5 dB of gain.
     - medium
     - The stage bases are fed from the pre-mirror's larger reference, N is set for the target at typical, and the ss_hot current is carried in the gain budget.
     - Rows ``ref_gain`` and ``supply_current``, and the recorded stage currents at the four corners.
   * - R8
     - At 100 uA per Nx the stages have fT near 105 GHz and only about 11 dB of maximum stable gain each at 23.6 GHz.
     - medium
     - kvga_bias multiplies IREF in an HBT mirror into a pMOS mirror that feeds the stage reference diode, for 0.5 to 1 mA per Nx.
     - Rows ``ref_gain`` and ``supply_current``, and the recorded pMOS headroom at ss_cold.
   * - R9
     - With EN low the clamp held VBIAS at VSS while the bench reference kept flowing from another supply, and the row read VCC alone.
     - medium
     - The bench reference follows EN, and the figure is VCC current plus IREF current.
     - Rows ``powerdown_current`` and ``wake_time``.
   * - R10
     - Long transients at the step that R4 asks for put CI at 30 to 95 minutes.
     - medium
     - Model and p1db transients start from the enabled operating point, with short runs, and faults are aimed at short benches.
     - The CI time of each landing, kept in the design notes.
   * - R11
     - The pi series switches, driven from VDD, followed the raw corner and moved the code 0 loss, so the RMS error reached 0.56 dB at ss_hot.
     - high
     - Every switch of the attenuator, series ones included, is driven from VG.
     - Rows ``rms_atten_error`` and ``atten_range`` at every corner.
   * - R12
     - An rppd reference moves the legs by 1.112 at ss_hot and 0.891 at ff_cold, 0.40 and 0.47 dB RMS of opposite sign.
     - high
     - The replica's target is a fixed fraction of an HBT bandgap voltage over a current copied from IREF, about 1330 ohm um, with 0.13 V of headroom at 1.08 V.
     - Row ``rms_atten_error`` at every corner, and the recorded VG and replica on-resistance at the four corners.
   * - R13
     - With VG at zero while EN is low, code 31 is only the pi series arms bridged by their off capacitance, 7 to 9 dB below code 0, and no row watched the hold.
     - high
     - A pMOS holds VG at VDD while EN is low, the function bench checks the whole hold, and the wake row takes the worse of codes 0 and 31.
     - Rows ``function`` and ``wake_time``.
   * - R14
     - A plain break at VG lets the test source drive the decoupling and the buffers, which removes the output pole from the loop gain.
     - medium
     - The loop gain is taken by double injection at VG, at codes 0 and 31.
     - Row ``ron_loop_margin``.
   * - R15
     - A small replica and OTA pair give 3% and 4.7% sigma of on-resistance, about 0.25 dB RMS that no row sees.
     - medium
     - Replica gate area of at least 1 um2, OTA input pair of at least 20 um2 a side, REP near 50 mV, and the reference ground at the replica's source.
     - Row ``rms_phase_error_mismatch``, and the recorded attenuation error of the same samples.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan sets att to 5'b11111 after reset but leaves the latched code undefined. Reset, then EN before any frame strobe, releases the channel to whatever the register holds: code 0 (full gain) for the usual reset value, or an unknown in simulation. The wake and function benches latch a code first, so they never see it.
     - high
     - Reset sets the latched code to 5'b11111, so a channel enabled before its first frame strobe stays at 31 dB.
     - ``rtl/kvga_seq.sv``. The logic bench case that enables after reset with no strobe comes with the logic bench, which is not built yet and is listed in ``signoff/pending``.

Corner closure review
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The pi series arms were rppd alone beside shunt legs that were mostly loop-held switch, so 10% of sheet resistance scaled each section unevenly, about 0.45 dB on the 16 dB bit and 0.37 dB on the 8 dB bit. The locked corners pair the resistor and switch corners so that they cancel.
     - high
     - Every arm of both sections carries the same 21% share of rppd at one length, and the rest is a switch on VG. The series arms take an always-on switch in series with their rppd.
     - The crossings configuration (``signoff/genkvga_crossings.toml``), and the tt runs with rppd alone at bcs and wcs in the crossing sweep (``make crossings``), recorded in the design notes.
   * - R17
     - cap_cmim at its ends moved the line bits by about 5% (the 4 dB bit from 3.81 to 4.13 dB), worth about 0.2 dB RMS by itself, the largest single term.
     - high
     - The term is paid for rather than removed. The line bits are centred at tt on the drawn core within 0.010 dB and the loop holds the on-resistance within about 2%, so the cap_cmim term has room. The 4 dB bit still moves from 3.89 to 4.13 dB over cap_cmim.
     - Rows ``rms_atten_error`` at every corner and in the crossings configuration (tt with cap_cmim alone at each end), and the recorded bits at cap_cmim bcs, typical and wcs.
   * - R18
     - The replica's current followed a copy of IREF that moved -4.8% to +4.5%, so the replica's on-resistance moved -5.7% to +8.1%, and mismatch added 2.6% sigma.
     - high
     - IREF's diode and every copy sit below cascodes, and the copy that feeds the loop is 1:1. The replica now stays within -1.7% and +1.9% over the corners and 64 crossings. Mismatch is 2.7% sigma, short of the 1.5% aimed at, and stands on the pending list.
     - The recorded replica on-resistance at every corner and crossing (``make crossings``, bench ``op``), the recorded mismatch run, and row ``rms_phase_error_mismatch``.
   * - R19
     - At tt the bits read 1.065, 2.046, 3.966, 8.149 and 15.937 dB with phase steps up to 1.58 deg, and the line nodes sat near 43 ohm.
     - medium
     - The line bits are centred at tt on the drawn core within 0.010 dB and 0.31 deg. The pi bits are both set 0.14 dB high at tt, so they sit in the middle of their spread over the corners.
     - The recorded state table at tt, and rows ``rms_atten_error`` and ``rms_phase_error``.
   * - R20
     - Equal rppd shares hold the pi loss but not its phase step, because the tail capacitors and the bridge's off capacitance don't scale with rppd (about 0.85 deg on the 16 dB bit for 10% of rppd).
     - medium
     - The rppd share is the same low 21% in every arm and the tails give the lag that the bridge's lead needs. On the drawn core the 16 dB phase step still moves -4.3 to +4.1 deg over corners and crossings, because its tails must cancel about 23 deg of lead and follow cap_cmim. The RMS phase holds within 5 deg but not within the 3.5 deg aimed at.
     - Row ``rms_phase_error`` at every corner and in the crossings configuration.
   * - R21
     - A cascode bias taken from the line it carries has a stable state with no current.
     - medium
     - The cascodes of IREF's copies take their gate from their own copy of IREF and a long diode, and never carry that copy's current, so no block is self-biased.
     - Rows ``wake_time`` and ``function`` at every corner.
   * - R22
     - Every crossing of process, both supplies, temperature, rppd, cap_cmim and hbt in CI would add 23 to 38 minutes.
     - medium
     - CI runs six crossings in ``signoff/genkvga_crossings.toml``. The full set of 128 crossings, with tt and one passive at each end, is ``make crossings``, recorded in the design notes.
     - The CI time of each landing.
   * - R23
     - The swapped-bit fault patched the core's schematic, which no simulation reads once the core is drawn.
     - high
     - The fault now swaps A0 and A1 where kvga_att wires the core, a level that stays a schematic. The drawn core's own fault draws the replica with another finger width in the layout script.
     - The faults check of ``signoff run`` on both configurations.

Review of the landed chain
--------------------------

The chain met every locked row on the extracted core, and the review then read its netlists, layout script and benches and ran short decks of the landed chain at one corner each, with one part next to the IP made real at a time. Each case below held in the earlier runs only because a neighbour of the IP was ideal there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - No capacitor joined VCC to VSS inside the IP, so the ideal supply source kept the two stages apart. With 0.3 nH in series with VCC, K_min at tt was 0.26.
     - high
     - Each load of kvga_amp has its own feed, 10 ohm of rppd from VCC, and a 2 pF bypass damped by 2 ohm of rppd. kvga_ron has a damped 3.75 pF VDD bypass. Every bench feeds VCC and VDD through a package of ``lsupply`` (0.5 nH unless a row sets it) and 0.2 ohm.
     - Rows ``rollett_k`` and ``rollett_delta`` with the package in the fixture, and the row ``rollett_k_supply`` at 0 and 1 nH, at every corner.
   * - R25
     - The core's RF ground was a 1 um Metal1 tie across 169 um with one VSS pin at its corner, about 57 ohm from each pi tail. With 5 ohm between the core's VSS and ground the range at tt fell to 18.9 dB, and the capacitance-only extraction showed none of it.
     - high
     - The core's ground is a plane of Metal4 and Metal5 with via arrays under the RF row, with twelve VSS pins on TopMetal1 beside every RF pin and at both ends.
     - Row ``ground_resistance`` of ``signoff/kvga_att_core.toml`` (Magic's resistance extraction, at most 0.3 ohm from every leg source and capacitor to its nearest pin), and the DRC and LVS of the redrawn core.
   * - R26
     - The replica returned its 300 uA into the ground tie, about 12 ohm from the pin, while the loop's reference ground returned in kvga_ron, so Ron came out about 7% low (0.52 dB RMS error at tt with 12 ohm).
     - high
     - The replica's source has its own pin, REPS, and kvga_ron's divider and bandgap return to it alone. The drain takes the feed and the sense on separate pins (REPF and REP), and kvga_att carries each line as an estimated resistor.
     - Row ``replica_line`` of ``signoff/kvga_att_core.toml`` (at most 0.5 ohm), the op bench's replica on-resistance and the ron bench's margin at every corner.
   * - R27
     - No lead joined the core's RF pins to the eight spirals, and kvga_ind had no winding capacitance. 25 pH and 5 fF on each RF pin took the RMS error at tt to 0.51 dB.
     - high
     - A floorplan of the spirals (``scripts/floorplan.py``) sets each lead, kvga_att carries every lead's L, C and R, kvga_ind its winding and substrate capacitance, kvga_bias and kvga_ron carry wire loads on their nodes between blocks, and the line was retrimmed on all of it.
     - Every ac and stability row, with the estimates in the netlists.
   * - R28
     - The extracted phase rested on pre_layout=0, which assumes that Magic's extraction adds back the gate-to-contact fringe that the kit's pre_layout=1 model estimates. The RMS phase at tt read 1.77 deg with it and 4.34 deg with pre_layout=1.
     - medium
     - One 10-finger, 2 um switch drawn by the core's own procedures and extracted was compared at 22.8 GHz with the kit's pre_layout=1 device, on and off, with the gate through 5 kohm. Magic found 0.28 fF from drain to gate where the kit's estimate is 2.49 fF, so it does not put back what pre_layout=0 removes. The core is now merged with pre_layout=1, and the pi sections were trimmed on it.
     - ``make device-capacitance``, recorded in the design notes (Device capacitance), and every ac row on the core merged with pre_layout=1.
   * - R29
     - The 16 dB section's bridge led about 23 deg in the attenuating state, and tails that follow cap_cmim cancelled it, so its phase step ran from -4.1 to +3.4 deg over the locked corners and the RMS phase reached 5.11 deg at one crossing.
     - high
     - A spiral in each series arm, between the rppd and the held switch, cancels the bridge's lead to first order (L + C_tap Ra Rb near C R squared), and tails of about 0.6 pF take the rest.
     - Row ``rms_phase_error`` at the four corners and in the crossings configuration, the section bench's record (``make pi-section``), and the crossing sweep (``make crossings``).
   * - R30
     - The line bits followed cap_cmim while the pi bits were set 0.14 dB high at tt, so three carry steps fell outside 0.5 to 1.5 dB at ss_hot and 73 of 134 swept crossings failed a step.
     - medium
     - The pi bits are centred on their weights at tt, and the line was retrimmed with less of each node's capacitance from cap_cmim.
     - Rows ``steps_every_corner`` of the chain's and the crossings' configurations, and the crossing sweep.
   * - R35
     - The chain's runs added up to about 250 CPU-minutes in the last CI run and .ci/run took 46 minutes on 8 cores, which comes near CI's two-hour limit on a machine with 2 cores.
     - high
     - The wake bench stops at 151 ns, the idle bench starts from the enabled operating point and reads 35 to 85 ns after a code step at 5 ns, the function bench holds for 8 cycles, and the model bench walks the codes in Gray order from the enabled operating point, 3 ns a slot and 5 ns after a change of a pi bit, with no wake transient of its own.
     - The CI run's time and the sum of the chain's run times, recorded in the design notes (CI time).
   * - R36
     - The datasheet claimed 100 uA into IREF (a 1 Mohm bench shunt takes some), gave IREF's effect a direction, and omitted shared-ground instability, code-change glitches and longer wakes at 85 C, 1.32 V.
     - medium
     - Corrected.
     - No bench or row.
