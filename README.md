# genkvga

genkvga is a 5-bit K-band variable-gain amplifier for one channel of a 22.0 to 23.6 GHz phased-array transceiver in IHP SG13G2. Two npn13G2 common-emitter stages with RC feedback and a step attenuator give 11.9 dB of gain between 50 ohm ports at code 0 (23.6 GHz, tt, CI run below), and the attenuator takes it down in 1 dB steps over 31 dB. The 8 and 16 dB bits are pi sections whose shunt legs end in cap_cmim tail capacitors, and a spiral in each series arm cancels the phase lead of the large bridge switch where it arises, so the tails carry little of the phase step. The 1, 2 and 4 dB bits are switches alone on the nodes of a lumped line. Every switch gate swings to VG, which a replica loop sets so that the switches hold an absolute on-resistance over process, supply and temperature. A wake sequencer (SystemVerilog) holds the attenuator at 31 dB while the channel wakes from power-down.

```
              VCC          VCC
               |            |
              L1           L2                               A[4:0]
               |            |                                  |
RFIN --LIN--[ Q1 ---Cc--- Q2 ]--Co--[ 8 dB pi | L | legs 4, -, 4+2, -, 2+1 dB on a lumped line | L | 16 dB pi ]-- RFOUT
              kvga_amp  ^                        kvga_att_core and its inductors (kvga_att)
                        | VBIAS
  IREF, EN ---> kvga_bias --IRON--> kvga_ron --VG, REP--> switch drivers and replica
                CLK RST_N EN FRAME CODE[4:0] HOLD[5:0] ---> kvga_seq ---> A[4:0]
```

| Cell | Contents |
|---|---|
| kvga_bias | cascoded nMOS copies of IREF with their own cascode bias, the pMOS mirror that sets the stage reference (VBIAS), the IRON sink, enable inverters and clamps |
| kvga_amp | two Nx=4 npn13G2 stages with shunt RC feedback, load capacitors, DC blocks, base feeds, and a damped bypass at each load's feed |
| kvga_ron | HBT bandgap core, OTA that servoes VG so the replica drops a fixed voltage, VG decoupling and pull-up to VDD while EN is low, damped VDD bypass; its reference ground meets VSS only at the replica's source (REPS) |
| kvga_att_core | switches, rppd and tail capacitors of both pi sections, line legs and capacitors, bit drivers on VG, replica switch with its own source (REPS) and feed (REPF) pins, RF ground plane with twelve ground pins; drawn by `layout/kvga_att_core.tcl` |
| kvga_ind, kvga_att, kvga | lumped inductor (Q of 15 at 22.8 GHz) with its winding and substrate capacitance; attenuator with its ten spirals (the line's, the ports' and one in each pi section's series arm) and their leads from the floorplan (`scripts/floorplan.py`) as estimated wire loads; whole chain |
| kvga_seq | wake sequencer, run with the chain through ngspice d_cosim (Icarus) |

## Results

The attenuator core is drawn (`layout/kvga_att_core.tcl`, 17,095 um2, picture in `doc/kvga_att_core_layout.png`), and every figure below is simulated with its extracted netlist (capacitance only, with the kit's device capacitance) and the other blocks as schematics. Every bench feeds VCC and VDD through a package of 0.5 nH and 0.2 ohm, and kvga_att carries the leads to its spirals as estimated wire loads. The figures are from one CI run of `.ci/run` at commit b634a5a in a fresh clone on 8 cores, at the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the slow or fast resistors, capacitors and bipolars at the extremes. In that run all three configurations (the chain, its crossings and the drawn core) ended in SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) gives every row with its source.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Steps of 0.5 to 1.5 dB at 22.8 GHz | at least 31 | 31 | 31 | 31 | 31 | met (the specification's row is tt only) |
| Attenuation range (dB) | at least 30 | 30.91 | 30.49 | 30.95 | 31.25 | met |
| RMS attenuation error (dB) | at most 0.5 | 0.120 | 0.350 | 0.164 | 0.260 | met |
| RMS phase error (deg) | at most 5 | 1.40 | 3.05 | 2.36 | 1.98 | met |
| RMS phase error, 10 mismatch samples (deg) | at most 5 | 2.05 at worst | | | | met |
| Code 0 gain at 23.6 GHz (dB) | at least 3 | 11.90 | 9.17 | 11.59 | 14.87 | met |
| Worse of S11 and S22, all states (dB) | at most -8 | -9.70 | -9.50 | -9.60 | -9.86 | met |
| Least Rollett K, 1 to 50 GHz, 0.5 nH package | at least 1 | 5.88 | 7.16 | 5.89 | 4.96 | met |
| Least Rollett K, 0 and 1 nH package | at least 1 | 5.87 | 7.15 | 5.89 | 4.95 | met |
| Largest abs(delta), 1 to 50 GHz | at most 1 | 0.769 | 0.748 | 0.752 | 0.788 | met |
| Constant-Ron loop phase margin (deg) | at least 45 | 60.0 | 77.0 | 59.8 | 53.1 | met |
| Idle ringing, 35 to 85 ns (mV) | at most 1 | 0.0012 | 0.0004 | 0.0012 | 0.0015 | met |
| Wake time (ns) | at most 100 | 34.3 | 26.5 | 29.5 | 44.2 | met |
| Function checks failed | 0 | 0 | 0 | 0 | 0 | met |
| VCC plus VDD current, code 0 (mA) | at most 13 | 8.63 | | | | met (tt only) |
| Output P1dB at 22.8 GHz (dBm), stretch | at least -10 | -10.04 | | | | missed by 0.04 dB, pending (tt only) |
| VCC plus IREF current, EN low (uA), stretch | at most 2 | | | | 0.343 at 85 C | met (fast process, 85 C) |
| Model against transistors at 22.8 GHz, 32 states (dB) | at most 0.3 | 0.184 | 0.189 | 0.285 | 0.190 | met |
| Sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | | | met (RTL) |
| Sequencer routed: violations, setup and hold slack (ns) | 0, at least 0 | 0, 2.350, 0.125 | | | | met (slow and fast Liberty corners, 5% derate) |
| Core range, drawn core alone (dB) | at least 30 | 30.90 | 30.45 | 30.94 | 31.29 | met |
| Core ground, worst path to a pin (ohm) | at most 0.3 | 0.261 | | | | met (typical metal) |
| Replica's source line (ohm) | at most 0.5 | 0.466 | | | | met (typical metal) |

The last three rows are the drawn core's own configuration (`signoff/kvga_att_core.toml`: DRC, LVS, extraction, the range of the core with its inductors between 50 ohm ports, and Magic's resistance extraction of its ground and the replica's line). The crossings configuration (`signoff/genkvga_crossings.toml`) runs the ac bench at six crossings of process, supply, temperature and the passives with the range, RMS error, RMS phase, gain, match and steps rows: at worst 30.44 dB, 0.365 dB and 3.80 deg (ff, 85 C, 1.08 V, passives at wcs), with every step held. The three planted faults of the chain (bit lines swapped at the core, the first stage's feedback resistor drawn ten times too long, the sequencer's latched code not reset) and the core's layout fault (replica fingers drawn wider) were each caught in that run. `doc/design_notes.rst` gives these runs, the records that are too long for CI, and every attempt on a missed figure.

That CI run, with Debian's python3 and CI's packages in a virtual environment, took 13.6 minutes (819 s) on 8 cores, and the chain's runs added up to 70.4 CPU-minutes. The last run, at commit 61b9130, which changed only documents and the pending list, took 12.8 minutes (771 s) with 65.3 CPU-minutes and the same figures (see the design notes, CI time).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN, RFOUT | RF | 50 ohm, DC at 0 V | Input and output |
| VCC | supply | 1.08 to 1.32 V | Gain stages and bias mirrors |
| VDD | supply | 1.08 to 1.32 V | Bit drivers, enable logic, constant-Ron loop |
| VSS | ground | 0 V | Common ground |
| IREF | input | 100 uA from a source with 1 Mohm in parallel, as in every bench | Reference current, which must be switched off with EN |
| EN | input | VDD logic | High enables the bias and starts the sequencer |
| A[4:0] | input | VDD logic | 1 sets a bit (A0 1 dB to A4 16 dB) |

The switches' on-resistance is the replica's drop divided by a copy of IREF, so the attenuation steps are only as accurate as IREF. A 1% error of the benches' IREF source moves every on-resistance by about 1%, which moved the RMS attenuation error at tt by up to 0.040 dB (`make iref`).

## Use

You need these tools on the PATH, at these versions or later:

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45 | every bench, with d_cosim for the sequencer |
| Icarus Verilog | 13.0 | the sequencer in co-simulation |
| Magic | 8.3.629 | drawing the attenuator core and extracting it |
| Netgen | 1.5.321 | LVS of the core |
| KLayout, with its Python module | 0.30.8 | DRC of the core and the layout picture |
| Python, with numpy, pytest and klayout | 3.11 (CI runs Debian's 3.13) | measurement code, its tests and the layout scripts |
| OpenROAD-flow-scripts, with Yosys and OpenROAD | as installed under `FLOW_HOME` (OpenROAD 26Q2, Yosys 0.69) | the sequencer's routed flow on sg13g2_stdcell |
| matplotlib | any recent | the datasheet's plots only (`make datasheet-plots`), not CI |
| IHP SG13G2 PDK | 0.3.0, under `PDK_ROOT` | device models, Magic generators and DRC deck |
| signoff | 1.6c | the project's sign-off command, which is installed apart from this repository |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Set up the Python packages in a virtual environment under `build/`, as CI does, and print the 32-state table at the typical corner:

    python3 -m venv --system-site-packages build/venv
    build/venv/bin/python -m pip install pytest numpy klayout
    export PATH="$PWD/build/venv/bin:$PATH" PYTHON_EXE="$PWD/build/venv/bin/python"
    make table

Run what CI runs (the build, which draws the core into `build/`, then the tests of the measurement code beside `signoff run` of the drawn core's and the crossings' configurations, then `signoff run` of the chain's configuration, the pending list and the tests' output):

    make check

The user guide is `doc/datasheet.rst`. These targets run outside CI and print records that the datasheet and the design notes quote:

| Target | What it runs |
|---|---|
| `make crossings` | ac, ron and op at all 128 crossings of process, both supplies, temperature, rppd, cap_cmim and hbt (about 25 minutes on 8 cores) |
| `make p1db-corners` | the p1db bench at the four locked corners |
| `make mismatch-yield` | the ac bench at tt with 300 fixed-seed mismatch samples, and the yield over every ac row |
| `make noise`, `make iref`, `make switch` | noise figure from .noise, the effect of IREF 1% high and low, the unit switch's on-resistance and off-capacitance |
| `make pi-section` | each pi section alone at eight corners, and the pi bits at tt with cap_cmim at each end |
| `make resistance` | Magic's resistance extraction of the core's ground and the replica's source line |
| `make device-capacitance` | one switch drawn and extracted as the core's are, against the kit's device at 22.8 GHz |
| `make logic`, `make flow` | the sequencer's testbench and reset test, and its routed flow |
| `make touchstone`, `make datasheet-plots`, `make datasheet-table`, `make plots` | Touchstone files of the last `make signoff`, the datasheet's plots and results table, and the picture of the core |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice testbenches and their shared fixture |
| layout/ | Magic scripts that draw and extract the attenuator core, the EXTBlock and finger-merging steps, and the picture script |
| rtl/ | wake sequencer and its co-simulation wrapper |
| model/ | real-number model of the chain and the testbench that drives it from the model bench's stimulus |
| tb/ | self-checking testbench and reset test of the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| scripts/ | measurement code that the benches run after each simulation, and the writer of the crossing sweep's configuration |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the chain, its crossings and the drawn core), the copies of the locked limits, and the pending list |
| doc/ | datasheet and its results table and plots, design review, design notes, the ideal-line script and the picture of the core |
