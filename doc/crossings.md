# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. The core is Magic's netlist of the drawn core as extracted (`make extract`), and every other block is on its schematic. The reference runs its start-up deck from a supply ramp, and the channel runs the channel bench (calibration with the logic in the loop, then the 32-code sweep) and the loop bench (both R1 loops at the calibrated code).

| Crossing | Process | Passives | Supply (V) | Temperature (°C) | L |
|---|---|---|---|---|---|
| fs, sf | fs, sf | typical | 1.2 | 27 | 0.47 nH |
| slow_bcs | ss | bcs | 1.08 | 85 | 0.47 nH |
| fast_hot | ff | bcs | 1.08 | 85 | 0.47 nH |
| tt_l090, tt_l110 | tt | typical | 1.2 | 27 | 0.423 and 0.517 nH |
| slow_cold_l090, slow_cold_l110 | ss | wcs | 1.08 | −40 | 0.423 and 0.517 nH |

The table below is the output of `python3 -m sizing.crossings --jobs 3` on commit 58e73f9 (L = 0.47 nH, kratio = 0.999, extracted core, the rest schematic).

| Crossing | Reference current (µA) | vb (V) | Calibrated / least-ripple code | Code error (LSB) | Delay at 1 GHz (ps) | Delay deviation (%) | Ripple (dB) | Cycles | Done | Power (mW) | Phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs | 11.99 | 0.026 | 11 / 0 | **11** | 106.3 | 12.1 | 0.41 | 63 | 1 | 19.6 | 150 |
| sf | 12.23 | 0.136 | 9 / 11 | 2 | 111.1 | 5.3 | 0.23 | 63 | 1 | 18.2 | 180 |
| slow_bcs | 16.0 | 0.049 | 31 / 5 | **26** | 103.0 | 11.4 | 0.19 | 63 | 1 | 31.3 | 180 |
| fast_hot | 16.92 | 0.062 | 12 / 7 | **5** | 104.9 | 10.5 | 0.32 | 63 | 1 | 25.0 | 180 |
| tt_l090 | 12.11 | 0.078 | 10 / 12 | 2 | 106.2 | 5.9 | 0.20 | 63 | 1 | 18.9 | 180 |
| tt_l110 | 12.11 | 0.078 | 10 / 9 | 1 | 113.7 | 8.4 | 0.20 | 63 | 1 | 18.9 | 180 |
| slow_cold_l090 | 7.43 | 0.092 | 23 / 26 | **3** | 106.8 | 8.8 | 0.24 | 63 | 1 | 13.3 | 148 |
| slow_cold_l110 | 7.43 | 0.092 | 23 / 21 | 2 | 113.9 | 11.6 | 0.24 | 63 | 1 | 13.3 | 149 |

A phase margin of 180° means that the R1 loop's gain never reaches unity.

Every block starts, every calibration ends within 63 cycles, and the delay deviation stays below 15% and the ripple below 0.42 dB at every crossing. The calibrated code misses the 2 LSB of trim_code at four crossings, which are listed in signoff/pending:

- At fs the ripple is least at code 0, where the cells are far below their all-pass current and the gain is about −11 dB. A fast M1 behind a slow follower reaches unity gain only at codes where the source inductor's peaking already lifts the gain towards 3 GHz, so the ripple falls steadily towards the bottom of the range with the cells' gain. The calibration's code 11 gives 0.41 dB of ripple.
- At slow_bcs the replica's gain never reaches k, so the search runs to code 31 (31.3 mW). The least-ripple point follows the drain time constant, which the capacitor corner moves, while a DC replica sees only the resistors.
- At fast_hot the replica's gain at the least-ripple code is lower than at the sign-off corners, and k, which rises with temperature for the slow corners, is at its highest there.
- At slow_cold_l090 a 10% smaller L moves the least-ripple code up by three codes, which no DC replica sees.

The greatest supply power over the sign-off corners and these crossings is 31.3 mW, at slow_bcs with code 31. At the sign-off corners it is at most 19.6 mW.
