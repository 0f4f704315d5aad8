# Test inputs

These inputs are written for the project's own tests and benches. None is taken from elsewhere.

| File | Used by | Contents |
|---|---|---|
| tank_q15.sp | tests/test_tank.py | Q-15 tank at 22.8 GHz, run in .ac and in transient |
| kvga_model_nominal.txt | logic bench (scripts/logic_bench.py) | nominal parameters of kvga_model, not fitted to any simulation |

kvga_model_nominal.txt holds the wake time constant (8 ns) and delay (15 ns) on its first line, then one line a code in the model's format. Code k has a gain of 12.6, 13.0 and 13.4 dB minus k dB at 22.0, 22.8 and 23.6 GHz, with a phase of -95, -104 and -113 deg. The levels fall by exactly 1 dB a code, so the logic bench's level checks compare codes without any error of the chain.
