#!/usr/bin/env python3
# Ideal attenuator line

import numpy as np

Z0 = 50.0
FREQS = np.array([22.0e9, 22.8e9, 23.6e9])
OMEGA = 2 * np.pi * FREQS
Q_IND = 15.0

# switch figures per um of width at the loop's gate level, tt
RON_UM = 1235.0
C_LEG_OFF = 0.553e-15
C_LEG_ON = 0.628e-15
C_SIDE = 0.351e-15
C_ACROSS_OFF = 0.202e-15
C_ACROSS_ON = 0.278e-15

# An off switch loses a little through its gate resistor.
G_OFF = 3.76e-6

CODES = np.arange(32)[:, None]
BIT = [((CODES >> k) & 1).astype(bool) for k in range(5)]
SHAPE = (32, len(FREQS))

# Values worked out here with ideal parts. The transistor core starts from them and was then
# trimmed in simulation, which moved each value by a few percent.
DESIGN = dict(
    l_in=147e-12, l_first=225e-12, l_line=190e-12, l_last=327e-12, l_out=146e-12,
    c_node=114e-15,
    leg_1db=202.0, leg_2db=172.0, leg_4db=87.0,
    pi8=dict(r_series=17.0, r_shunt=27.3, c_tail=265e-15, w_series=78.39, w_arm=20.3, w_shunt=13.41, c_in=24e-15, c_out=23e-15),
    pi16=dict(r_series=40.2, r_shunt=12.9, c_tail=383e-15, w_series=59.4, w_arm=8.6, w_shunt=29.11, c_in=31e-15, c_out=27e-15),
)

# legs from the 8 dB end: bit number and resistor of each node
# The two legs of a bit sit two sections apart, and no bit sits inside another's span.
SPLIT_NODES = [[(2, "leg_4db")], [], [(2, "leg_4db"), (1, "leg_2db")], [], [(1, "leg_2db"), (0, "leg_1db")]]
INTERLEAVED_NODES = [[(2, "leg_4db")], [(1, "leg_2db")], [(2, "leg_4db")], [(1, "leg_2db")], [(0, "leg_1db")]]


def series(z):
    z = np.broadcast_to(z, SHAPE)
    one, zero = np.ones(SHAPE), np.zeros(SHAPE)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    y = np.broadcast_to(y, SHAPE)
    one, zero = np.ones(SHAPE), np.zeros(SHAPE)
    return np.array([[one, zero], [y, one]])


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = np.einsum("ijcf,jkcf->ikcf", total, block)
    return total


def inductor(l):
    return series(OMEGA * l / Q_IND + 1j * OMEGA * l)


def leg(on, r):
    width = RON_UM / r
    y_on = 1 / r + 1j * OMEGA * C_LEG_ON * width
    y_off = (G_OFF + 1j * OMEGA * C_LEG_OFF) * width
    return np.where(on, y_on, y_off)


def pi_section(on, p, cmim=1.0):
    # shunt arm: rppd, switch, tail capacitor
    z_tail = 1 / (1j * OMEGA * (cmim * p["c_tail"] + C_SIDE * p["w_shunt"]))
    y_switch = np.where(on, p["w_shunt"] / RON_UM + 1j * OMEGA * C_ACROSS_ON * p["w_shunt"],
                        (G_OFF + 1j * OMEGA * C_ACROSS_OFF) * p["w_shunt"])
    y_arm = 1 / (p["r_shunt"] + 1 / y_switch + z_tail) + 1j * OMEGA * C_SIDE * (p["w_shunt"] + p["w_series"] + p["w_arm"])

    # series arm: rppd and a switch held on, bridged by the switch that is on in the reference state
    z_arm = p["r_series"] + 1 / (p["w_arm"] / RON_UM + 1j * OMEGA * C_ACROSS_ON * p["w_arm"])
    y_bridge = np.where(on, (G_OFF + 1j * OMEGA * C_ACROSS_OFF) * p["w_series"],
                        p["w_series"] / RON_UM + 1j * OMEGA * C_ACROSS_ON * p["w_series"])
    z_series = 1 / (1 / z_arm + y_bridge)
    return cascade(shunt(y_arm + 1j * OMEGA * p["c_in"]), series(z_series), shunt(y_arm + 1j * OMEGA * p["c_out"]))


def attenuator(d, nodes, cmim=1.0):
    blocks = [inductor(d["l_in"]), pi_section(BIT[3], d["pi8"], cmim), inductor(d["l_first"])]
    for k, legs in enumerate(nodes):
        y = 1j * OMEGA * cmim * d["c_node"] + sum(leg(BIT[bit], d[name]) for bit, name in legs)
        blocks.append(shunt(y))
        blocks.append(inductor(d["l_line"] if k < len(nodes) - 1 else d["l_last"]))
    blocks += [pi_section(BIT[4], d["pi16"], cmim), inductor(d["l_out"])]
    m = cascade(*blocks)
    a, b, c, dd = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    den = a + b / Z0 + c * Z0 + dd
    return 2 / den, (a + b / Z0 - c * Z0 - dd) / den, (-a + b / Z0 - c * Z0 + dd) / den


def figures(s21, s11, s22):
    rel = s21 / s21[0]
    atten = -20 * np.log10(np.abs(rel))
    phase = np.degrees(np.angle(rel))
    error = atten[1:] - np.arange(1, 32)[:, None]
    return dict(
        atten=atten, phase=phase,
        rms_atten=np.sqrt(np.mean(error ** 2, axis=0)).max(),
        rms_phase=np.sqrt(np.mean(phase[1:] ** 2, axis=0)).max(),
        rl_in=(-20 * np.log10(np.abs(s11))).min(),
        rl_out=(-20 * np.log10(np.abs(s22))).min(),
        loss0=-20 * np.log10(np.abs(s21[0, -1])),
        steps=np.diff(atten[:, 1]),
    )


def report(name, f):
    print(f"{name}: RMS error {f['rms_atten']:.3f} dB, {f['rms_phase']:.2f} deg, "
          f"return loss in {f['rl_in']:.1f} dB, out {f['rl_out']:.1f} dB, code 0 loss {f['loss0']:.2f} dB, "
          f"steps {f['steps'].min():.2f} to {f['steps'].max():.2f} dB")


def main():
    # split legs, one leg a node
    print("working out the split-leg line")
    split = figures(*attenuator(DESIGN, SPLIT_NODES))
    report("split legs", split)

    # one leg a bit, with the 1 and 2 dB legs sharing a node
    print("working out one leg a bit")
    single = dict(DESIGN, leg_2db=96.5, leg_4db=42.7)
    nodes = [[(1, "leg_2db"), (0, "leg_1db")], [(2, "leg_4db")], [], [], []]
    report("single legs", figures(*attenuator(single, nodes)))

    # lean of the combined codes against the sum of their bits
    print("\ncode  lean deg, bits apart  interleaved")
    interleaved = figures(*attenuator(DESIGN, INTERLEAVED_NODES))
    for code in (3, 5, 6, 7, 14, 15):
        lean = [f["phase"][code, 1] - sum(f["phase"][1 << k, 1] for k in range(5) if code >> k & 1) for f in (split, interleaved)]
        print(f"{code:4d}  {lean[0]:+17.2f}  {lean[1]:+11.2f}")

    # single bits at the cap_cmim ends
    print("\ncap_cmim  1, 2, 4, 8, 16 dB bits at 22.8 GHz (dB/deg)")
    for cmim in (0.9, 1.0, 1.1):
        f = figures(*attenuator(DESIGN, SPLIT_NODES, cmim))
        print(f"{cmim:8.1f}  " + "  ".join(f"{f['atten'][c, 1]:.3f}/{f['phase'][c, 1]:+.2f}" for c in (1, 2, 4, 8, 16)))

    # codes of the split-leg line at 22.8 GHz
    print("\ncode  atten dB  error dB  phase deg")
    for code in range(32):
        atten = split["atten"][code, 1]
        print(f"{code:4d}  {atten:8.2f}  {atten - code:8.2f}  {split['phase'][code, 1]:9.2f}")


if __name__ == "__main__":
    main()
