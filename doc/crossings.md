# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. The core is Magic's netlist of the drawn core with its fingers merged (`make extract`), and every other block is on its schematic. The reference runs its start-up deck from a supply ramp, and the channel runs the channel bench (calibration with the logic in the loop, then the 32-code sweep) and the loop bench (both R1 loops at the calibrated code).

| Crossing | Process | Passives | Supply (V) | Temperature (°C) | L |
|---|---|---|---|---|---|
| fs, sf | fs, sf | typical | 1.2 | 27 | 0.36 nH |
| slow_bcs | ss | bcs | 1.08 | 85 | 0.36 nH |
| fast_hot | ff | bcs | 1.08 | 85 | 0.36 nH |
| tt_l090, tt_l110 | tt | typical | 1.2 | 27 | 0.324 and 0.396 nH |
| slow_cold_l090, slow_cold_l110 | ss | wcs | 1.08 | −40 | 0.324 and 0.396 nH |

The table below is the output of `python3 -m sizing.crossings --jobs 4` on commit e7f6cda (L = 0.36 nH, k = 1.10, extracted core, the rest schematic).

| Crossing | Reference current (µA) | vb (V) | Calibrated / least-ripple code | Code error (LSB) | Delay at 1 GHz (ps) | Delay deviation (%) | Ripple (dB) | Cycles | Done | Power (mW) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs | 11.99 | 0.046 | 10 / 8 | 2 | 89.9 | 11.2 | 0.18 | 63 | 1 | 21.0 | 180 |
| sf | 12.23 | 0.164 | 8 / 10 | 2 | 92.1 | 7.2 | 0.21 | 63 | 1 | 19.4 | 180 |
| slow_bcs | 16.0 | 0.080 | 31 / 31 | 0 | 85.5 | 10.3 | 0.08 | 63 | 1 | 34.5 | 180 |
| fast_hot | 16.92 | 0.101 | 8 / 7 | 1 | 88.6 | 8.9 | 0.14 | 63 | 1 | 23.6 | 180 |
| tt_l090 | 12.11 | 0.106 | 9 / 10 | 1 | 88.0 | 7.8 | 0.16 | 63 | 1 | 20.3 | 180 |
| tt_l110 | 12.11 | 0.106 | 9 / 8 | 1 | 94.1 | 10.3 | 0.13 | 63 | 1 | 20.3 | 180 |
| slow_cold_l090 | 7.43 | 0.112 | 21 / 22 | 1 | 88.5 | 11.0 | 0.14 | 63 | 1 | 14.5 | 163.4 |
| slow_cold_l110 | 7.43 | 0.112 | 21 / 19 | 2 | 94.3 | 13.8 | 0.21 | 63 | 1 | 14.5 | 166.2 |

A phase margin of 180° means that the R1 loop's gain never reaches unity.

Every block starts, every calibration ends within 63 cycles, and every crossing lands within the 2 LSB of trim_code, three of them (fs, sf and slow_cold_l110) at exactly 2 LSB. The delay deviation stays below 15% at every crossing.

At slow_bcs the search still runs to code 31, as it did with L = 0.4 nH, where the least-ripple code was 8 (23 LSB). The replica gain at slow_bcs peaks below k, because the least-ripple point follows the drain time constant, which moves with the capacitor and resistor corners together, while a DC replica sees only the resistor. With L = 0.36 nH the netlist's ripple at slow_bcs is 0.08 to 0.09 dB over a wide span of codes and is least at code 31, so the run lands there, but the supply power is 34.5 mW at that code. The model puts the least-ripple code at slow_bcs at 9 with 0.09 dB (doc/model_records.md), so the match at code 31 rests on a ripple minimum a few hundredths of a dB deep, not on the replica. The specification sets power at tt only, so no row fails, but the slow_bcs case remains the weak point of the DC replica.
