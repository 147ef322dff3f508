# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings` on 2026-12-24. The core is Magic's netlist of the drawn core with its fingers merged (`make extract`), and every other block is on its schematic. The reference runs its start-up deck from a supply ramp, and the channel runs the channel bench (calibration with the logic in the loop, then the 32-code sweep) and the loop bench (both R1 loops at the calibrated code).

| Crossing | Process | Passives | Supply (V) | Temperature (°C) | L |
|---|---|---|---|---|---|
| fs, sf | fs, sf | typical | 1.2 | 27 | 0.4 nH |
| slow_bcs | ss | bcs | 1.08 | 85 | 0.4 nH |
| fast_hot | ff | bcs | 1.08 | 85 | 0.4 nH |
| tt_l090, tt_l110 | tt | typical | 1.2 | 27 | 0.36 and 0.44 nH |
| slow_cold_l090, slow_cold_l110 | ss | wcs | 1.08 | −40 | 0.36 and 0.44 nH |

The table below is the output of `python3 -m sizing.crossings` (extracted core, the rest schematic).

| Crossing | Reference current (µA) | vb (V) | Calibrated / least-ripple code | Code error (LSB) | Delay at 1 GHz (ps) | Delay deviation (%) | Ripple (dB) | Cycles | Done | Power (mW) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs | 11.99 | 0.046 | 9 / 7 | 2 | 94.2 | 11.4 | 0.20 | 63 | 1 | 20.1 | 180 |
| sf | 12.23 | 0.164 | 8 / 9 | 1 | 95.4 | 8.5 | 0.15 | 63 | 1 | 19.4 | 180 |
| slow_bcs | 16.0 | 0.080 | 31 / 8 | **23** | 90.2 | 10.7 | 0.13 | 63 | 1 | 34.4 | 180 |
| fast_hot | 16.92 | 0.101 | 8 / 6 | 2 | 92.2 | 10.1 | 0.21 | 63 | 1 | 23.6 | 180 |
| tt_l090 | 12.11 | 0.106 | 8 / 9 | 1 | 92.3 | 7.6 | 0.17 | 63 | 1 | 19.3 | 180 |
| tt_l110 | 12.11 | 0.106 | 8 / 8 | 0 | 98.9 | 10.2 | 0.14 | 63 | 1 | 19.3 | 180 |
| slow_cold_l090 | 7.43 | 0.112 | 20 / 20 | 0 | 92.0 | 11.7 | 0.13 | 63 | 1 | 14.1 | 168.8 |
| slow_cold_l110 | 7.43 | 0.112 | 20 / 17 | **3** | 98.4 | 14.6 | 0.25 | 63 | 1 | 14.1 | 174.9 |

A phase margin of 180° means that the R1 loop's gain never reaches unity.

Every block starts and every calibration ends within 63 cycles. Two crossings miss the 2 LSB of trim_code, and both are listed in signoff/pending:

- At slow_bcs the search runs to code 31, against a least-ripple code of 8. `python3 -m sizing.calsweep --extracted build/extracted/core_merged.spice --corner slow_bcs` shows why: the replica gain peaks at 1.073 near code 19, below k = 1.085, and the replica gain at the least-ripple code is 0.964, against 1.07 to 1.10 at the sign-off corners. The least-ripple point follows the drain time constant, which moves with the capacitor and resistor corners together, and a DC replica sees only the resistor. The sign-off corners pair slow devices with slow passives, where the two track. The fix needs a replica that sees the drain capacitance, which is not built.
- At slow_cold with L at 1.1 times its value the search lands 3 codes above the least-ripple code. The inductor is off the core, so its tolerance moves the flat point and the replica does not see it either.

The delay deviation stays below 15% at every crossing, and the highest power outside slow_bcs is 23.6 mW at fast_hot, where the specification sets no power limit.
