# genkvga

genkvga is a 5-bit K-band variable-gain amplifier for one channel of a 22.0 to 23.6 GHz phased-array transceiver in IHP SG13G2. Two npn13G2 common-emitter stages with RC feedback give about 17 dB of gain, and a step attenuator takes it down in 1 dB steps over 31 dB. The 8 and 16 dB bits are pi sections whose shunt legs end in cap_cmim tail capacitors, which cancel the phase step of the large switches. The 1, 2 and 4 dB bits are switches alone on the nodes of a lumped line. Every switch gate swings to VG, which a replica loop sets so that the switches hold an absolute on-resistance over process, supply and temperature. A wake sequencer (SystemVerilog) holds the attenuator at 31 dB while the channel wakes from power-down.

```
              VCC          VCC
               |            |
              L1           L2                               A[4:0]
               |            |                                  |
RFIN --LIN--[ Q1 ---Cc--- Q2 ]--Co--[ 8 dB pi | L | 4 2 4 2 1 dB legs on a lumped line | L | 16 dB pi ]-- RFOUT
              kvga_amp  ^                        kvga_att_core and its inductors (kvga_att)
                        | VBIAS
  IREF, EN ---> kvga_bias --IRON--> kvga_ron --VG, REP--> switch drivers and replica
                CLK RST_N EN FRAME CODE[4:0] HOLD[5:0] ---> kvga_seq ---> A[4:0]
```

| Cell | Contents |
|---|---|
| kvga_bias | nMOS copies of IREF, pMOS mirrors that set the stage reference (VBIAS) and IRON, enable inverter and clamps |
| kvga_amp | two Nx=4 npn13G2 stages with shunt RC feedback, load capacitors, DC blocks and base feeds |
| kvga_ron | HBT bandgap core, OTA that servoes VG so the replica drops a fixed voltage, VG decoupling and pull-up to VDD while EN is low |
| kvga_att_core | switches, rppd and tail capacitors of both pi sections, line legs and capacitors, bit drivers on VG, replica switch |
| kvga_ind, kvga_att, kvga | lumped inductor (Q of 15 at 22.8 GHz), attenuator with its inductors, whole chain |
| kvga_seq | wake sequencer, run with the chain through ngspice d_cosim (Icarus) |

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN, RFOUT | RF | 50 ohm, DC at 0 V | Input and output |
| VCC | supply | 1.08 to 1.32 V | Gain stages and bias mirrors |
| VDD | supply | 1.08 to 1.32 V | Bit drivers, enable logic, constant-Ron loop |
| VSS | ground | 0 V | Common ground |
| IREF | input | 100 uA into the pin | Reference current, which must be switched off with EN |
| EN | input | VDD logic | High enables the bias and starts the sequencer |
| A[4:0] | input | VDD logic | 1 sets a bit (A0 1 dB to A4 16 dB) |

The switches' on-resistance is the replica's drop divided by a copy of IREF, so the attenuation steps are only as accurate as IREF. A 1% error of IREF moves every on-resistance by 1%, which is worth about 0.05 dB of RMS attenuation error.

## Use

You need the tools of the `chip` machine (ngspice 45, Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`) and `signoff`, the project's sign-off command, which is installed on that machine and is not part of this repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Set up the Python packages and print the 32-state table at the typical corner:

    python3 -m pip install pytest numpy
    make table

Run what CI runs (the build, the tests of the measurement code, then `signoff run` on every configuration in `signoff/` and the pending list):

    make check

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice testbenches and their shared fixture |
| rtl/ | wake sequencer and its co-simulation wrapper |
| scripts/ | measurement code that the benches run after each simulation |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review, design notes and the ideal-line script |
