# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with `make crossings`. The core is Magic's netlist of the drawn core as extracted (`make extract`), and every other block is on its schematic. The reference runs its start-up deck from a supply ramp, and the channel runs the channel bench (calibration with the logic in the loop, then the 32-code sweep) and the loop bench (both R1 loops and the servos' loops at the calibrated code).

| Crossing | Process | Passives | Supply (V) | Temperature (°C) | L |
|---|---|---|---|---|---|
| fs, sf | fs, sf | typical | 1.2 | 27 | 0.47 nH |
| slow_bcs | ss | bcs | 1.08 | 85 | 0.47 nH |
| fast_hot | ff | bcs | 1.08 | 85 | 0.47 nH |
| tt_l090, tt_l110 | tt | typical | 1.2 | 27 | 0.423 and 0.517 nH |
| slow_cold_l090, slow_cold_l110 | ss | wcs | 1.08 | −40 | 0.423 and 0.517 nH |

The table below is the output of `python3 -m sizing.crossings --jobs 3` on commit 5e901d7 (L = 0.47 nH, kratio = 0.955, with the servos, extracted core, the rest schematic), run on 2026-12-25.

| Crossing | Reference current (µA) | vb (V) | vbr (V) | Calibrated / least-ripple code | Code error (LSB) | Delay at 1 GHz (ps) | Delay deviation (%) | Ripple (dB) | Cycles | Done | Power (mW) | Servo settling (µs) | R1 loops (deg) | Cells' servos (deg) | Replica's servo (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs | 11.99 | 0.026 | 0.018 | 10 / 8 | 2 | 110.9 | 9.8 | 0.21 | 63 | 1 | 18.8 | 2.90 | failed | failed | failed |
| sf | 12.23 | 0.136 | 0.109 | 9 / 10 | 1 | 111.9 | 7.3 | 0.18 | 63 | 1 | 18.1 | 1.82 | 181 | 69.3 | 80.4 |
| slow_bcs | 16.0 | 0.049 | 0.032 | 23 / 9 | **14** | 104.8 | 14.4 | 0.39 | 63 | 1 | 26.8 | 1.14 | 185 | 84.6 | 88.9 |
| fast_hot | 16.92 | 0.062 | 0.038 | 9 / 6 | **3** | 107.6 | 9.5 | 0.27 | 63 | 1 | 22.1 | 1.62 | 180 | 79.1 | 63.9 |
| tt_l090 | 12.11 | 0.078 | 0.052 | 10 / 11 | 1 | 107.1 | 7.7 | 0.16 | 63 | 1 | 18.9 | 1.82 | 179 | 72.0 | 71.3 |
| tt_l110 | 12.11 | 0.078 | 0.052 | 10 / 8 | 2 | 114.5 | 10.5 | 0.25 | 63 | 1 | 18.9 | 1.82 | 180 | 72.0 | 71.3 |
| slow_cold_l090 | 7.43 | 0.092 | 0.076 | 21 / 25 | **4** | 109.9 | 9.1 | 0.28 | 63 | 1 | 12.7 | 1.62 | 147 | 63.3 | 85.3 |
| slow_cold_l110 | 7.43 | 0.092 | 0.076 | 21 / 20 | 1 | 116.8 | 12.2 | 0.23 | 63 | 1 | 12.7 | 1.62 | 147 | 63.3 | 85.3 |

A phase margin of 180° or more means that the R1 loop's gain never reaches unity. The phase-margin columns are the worst of the two loops of each kind.

Every block starts, every calibration ends within 63 cycles, and the delay deviation stays below 15% and the ripple below 0.39 dB at every crossing. The calibrated code misses the 2 LSB of trim_code at three crossings, which are listed in signoff/pending:

- At slow_bcs the replica's gain reaches k only at code 23, while the ripple is least at code 9. The least-ripple point follows the drain time constant, which the capacitor corner moves, while a DC replica sees only the resistors. The servos took the miss from 26 to 14 LSB and the power from 31.3 to 26.8 mW.
- At slow_cold_l090 a 10% smaller L moves the least-ripple code up by three codes, which no DC replica sees.
- At fast_hot the ripple is least at code 6 and the search stops at 9, with k at its highest because it rises with temperature.

At fs the loop bench stops: the replica's servo has a DC loop gain of 0.35 there, so its gain never falls through unity. vbr sits at 18 mV at fs, and the servo's drive into vbr has no range left, so at that crossing the replica runs on its stack alone. The calibration there still lands within 2 LSB (it missed by 11 LSB before the servos, with the least-ripple code at 0). The R1 loops were not reported at fs in this run, because the bench stops before it prints.

The greatest supply power over the sign-off corners and these crossings is 26.8 mW, at slow_bcs with code 23. At the sign-off corners it is at most 19.5 mW.
