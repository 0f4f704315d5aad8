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

CHAIN_RUNS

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

CI_TIME
