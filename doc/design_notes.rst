Design notes
============

These notes keep the runs that set the first cut of the chain, and every design failure met on the way with its cause and fix. Every figure is from the schematic (no block is drawn yet). Figures named after a project bench come from ``signoff sim signoff/genkvga.toml BENCH --corner CORNER`` or from the CI run named with them. Figures of a single block come from block testbenches that were run during design and are not kept in the repository.

Ideal line
----------

``doc/ideal_line.py`` works the attenuator out with ideal R, L and C and per-micron switch figures taken at the loop's gate level. It prints the return loss and the error of every combined code. With the legs split as built (4, 2, 4, 2 and 1 dB legs from the 8 dB end, each bit's halves two sections apart) it gives 0.070 dB and 1.28 deg RMS and 18.3 dB of input return loss. One leg a bit gives 1.02 dB RMS, 10.7 dB of return loss and steps from 0.20 to 2.73 dB, which is the failure that the split removes. The transistor core started from these values and was trimmed by a few percent in simulation.

Operating point at the four corners
-----------------------------------

Run: ``signoff sim signoff/genkvga.toml op --corner CORNER --schematic`` (chain enabled at code 0). The on-resistance is the replica's drain voltage over its own channel current, times its 8 um width.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1, Q2 (mA)
     - Stage reference (mA)
     - IRON (uA)
     - VCC current (mA)
     - VCC minus VBIAS (mV)
     - VG (V)
     - REP (mV)
     - Replica (ohm um)
   * - tt
     - 3.18, 3.18
     - 0.755
     - 20.46
     - 7.44
     - 326
     - 0.864
     - 51.3
     - 1283
   * - ss_hot
     - 2.87, 2.87
     - 0.702
     - 19.47
     - 6.78
     - 225
     - 0.904
     - 51.6
     - 1387
   * - ss_cold
     - 2.75, 2.75
     - 0.668
     - 19.72
     - 6.48
     - 149
     - 0.896
     - 51.3
     - 1359
   * - ff_cold
     - 3.58, 3.58
     - 0.801
     - 21.38
     - 8.30
     - 412
     - 0.831
     - 51.6
     - 1210

The stage currents follow the reference with a ratio of 4.1 to 4.5, above the device ratio of 4, because the Nx=4 stages heat more than the reference. The stage mirror's pMOS output (XMPO) has 149 mV at ss_cold against a VDSAT of about 127 mV read in a block run, a margin of 22 mV.

The replica loop holds REP within 0.6% over the corners, but the replica's on-resistance spreads from -5.7% (ff_cold) to +8.1% (ss_hot) about typical. Most of the spread follows IRON, which moves from -4.8% (ss_hot) to +4.5% (ff_cold) about typical although IREF is the same 100 uA at every corner. The on-resistance is therefore only as exact as the copy of IREF in kvga_bias, and that copy is the first place to look when the corner term of the attenuation error is to be cut.

Recorded chain runs
-------------------

The ac bench runs at every corner and on ten fixed-seed mismatch samples at tt in every CI run. The figures below are from the CI run of ``make check`` that the README quotes.

.. list-table:: ac bench, whole chain, schematic
   :header-rows: 1

   * - Run
     - Steps in range
     - Range (dB)
     - RMS error (dB)
     - RMS phase (deg)
     - Code 0 gain (dB)
     - Match (dB)
   * - tt
     - 31
     - 31.35
     - 0.250
     - 1.36
     - 13.29
     - -14.06
   * - ss_hot
     - 28
     - 30.41
     - 0.481
     - 3.39
     - 10.39
     - -14.30
   * - ss_cold
     - 29
     - 31.22
     - 0.313
     - 3.50
     - 12.79
     - -14.39
   * - ff_cold
     - 28
     - 31.92
     - 0.676
     - 4.81
     - 16.50
     - -13.41

The corner term of the attenuation error is large at the two extremes and of opposite sign. At ff_cold the 1, 2 and 4 dB bits read 1.22, 2.32 and 4.47 dB at 22.8 GHz, and at ss_hot 0.86, 1.78 and 3.47 dB, while the 8 and 16 dB pi bits stay within 0.1 dB at both. The replica's on-resistance moves -5.7% and +8.1% at those corners (table above), which accounts for about half of the leg error. The rest is not traced yet.

Mismatch samples at tt (the same run). Every sample keeps 31 steps. The attenuation error is recorded beside the phase error, because only the phase error has a row.

.. list-table:: ac bench, fixed-seed mismatch samples at tt, schematic
   :header-rows: 1

   * - Sample
     - RMS error (dB)
     - RMS phase (deg)
     - Range (dB)
   * - 1
     - 0.123
     - 1.55
     - 31.05
   * - 2
     - 0.229
     - 1.87
     - 30.70
   * - 3
     - 0.240
     - 1.86
     - 30.67
   * - 4
     - 0.160
     - 1.60
     - 31.22
   * - 5
     - 0.180
     - 1.48
     - 31.21
   * - 6
     - 0.253
     - 1.68
     - 31.35
   * - 7
     - 0.826
     - 1.64
     - 32.36
   * - 8
     - 0.363
     - 1.35
     - 31.55
   * - 9
     - 0.193
     - 1.56
     - 31.27
   * - 10
     - 0.207
     - 1.56
     - 30.74

Sample 7 reads 0.83 dB, more than the corner term. The replica loop was measured at 2.6% sigma of on-resistance in block runs, against the 1.5% that the plan allows, and its OTA offset (1.1 mV sigma) is the largest part.

Attempts on the RMS attenuation error
-------------------------------------

The row ``rms_atten_error`` (at most 0.5 dB) is missed at ff_cold and stands on the pending list.

1. First cut, as built: 0.250, 0.481, 0.313 and 0.676 dB at tt, ss_hot, ss_cold and ff_cold (CI run above).
2. Cascoded copy of IRON in kvga_bias (block runs of kvga_bias with kvga_ron's input, not kept). The nMOS copy's current moves about 13% a volt of drain voltage at 3 and 6 um alike, and the drains of the copy and the diode can't be made equal at 1.08 V, because the nMOS and pMOS diodes need 0.75 V and 0.62 V together. A weak-inversion cascode (800/1 um) on the copy, gated from IREF, with stacked pMOS pairs held IRON to 1.15% over the corners with unchanged mismatch (0.69% sigma over 20 seeds), but its gate load on IREF slowed IRON's wake to 44 to 83 ns against the 15 to 20 ns that VG's wake needs. A 200/1 um cascode gave 1.9% and 26 to 46 ns. Neither was kept, so the figures of attempt 1 stand. Gating the cascode from its own bias node, fed from the pMOS line with its own start kick, is the next attempt.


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

Constant-Ron loop
~~~~~~~~~~~~~~~~~

- A plain nMOS copy of IRON let the replica current move by 12% over the corners with the drain voltage of the pMOS line. Stacked nMOS copies and a cascoded pMOS mirror into REP cut this to 1.4%, and the cascode's own feed copy had to be stacked too.
- At ss_hot the output pMOS has only 0.16 V and the loop gain fell. The loop's systematic offset (about 2 mV) was taken into the divider ratios, which were fitted over the four corners.
- The first wake of VG took 90 to 240 ns. The pMOS bias line now carries five times IRON and EN kicks IRON and the first-stage output.
- The replica's mismatch sigma was first 4.6%. Four separate HBTs a side in the bandgap core and longer lower nMOS in the IRON copies brought it to 2.6%.
- VG dipped 65 to 84 mV for 20 to 36 ns on every code change, because the switch gates charged from 1 pF of decoupling. The function bench then read code 16 at 14.99 dB against 15.93 dB in .ac. VG now carries 20 pF, and the dip is 4 to 7 mV at every corner. The Miller-compensated OTA could not drive 20 pF (crossover 8 to 9 MHz at ss_hot, wake 73 to 86 ns), so it was replaced by cascode compensation.
- With the faster loop, VG crashed 150 to 250 mV below its target in the first few ns after EN, because the bandgap and cascode lines were not yet valid. An RC delay now releases the OTA 4 to 7 ns after EN, the cascode line is held at VSS while EN is low, and a kick onto the pMOS bias line speeds the start.

Benches
~~~~~~~

- ngspice's d_cosim loads one Icarus simulation a session and can't rerun it after a reset. The co-simulation wrapper carries two sequencer channels, so the wake and idle benches run two chains in one transient.
- ivlng takes the first top-level module for its ports and hung without one. The Makefile names the top module.
- Any XSPICE device sets trtol to 1, which doubled the time steps. The transient decks set ``xtrtol=7``, because the bridges only add breakpoints.
- Linear resampling of the 2 ps transient lost 0.06 dB of envelope and moved a known wake time by 0.3 ns. The envelope code uses cubic Hermite resampling, which keeps within 0.002 dB.
- The p1db reference at -30 dBm was already 0.15 dB compressed. The sweep now starts at -40 dBm.
- The configuration first set reltol to 1e-4 for every simulation. The wake bench took 31 minutes at tt and hit signoff's default time limit. At the default reltol a 12 ns probe of the same deck ran 2.4 times faster, and the whole wake bench at tt took 8.3 minutes, so reltol was left at its default.
- The idle figure (about 0.1 uV) is far below 1 mV, which signoff takes for a missing unit prefix. The bench lists it under ``as_printed``.

CI time
-------

Two full runs of ``.ci/run``, each in a fresh clone with an empty HOME on 8 cores, gave the same figures in every row. The first took 15.1 minutes (103 CPU-minutes) and the second 21.9 minutes (143 CPU-minutes), against the plan's 15 to 20 minutes. The transient benches take most of it: 9 to 14 minutes a corner for the wake and idle benches, which carry two chains in one transient each, 4.5 to 6 minutes a corner for the function bench and 4 to 6 minutes for p1db at tt. The ac and stability benches take under half a minute a run, and the planted fault 22 to 32 seconds. The same runs were 1.5 times slower in the second CI run, which shows how much the time depends on the load of the machine.
