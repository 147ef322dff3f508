# QUEDAL

QUEDAL is a wideband true-time-delay IP for the element channels of a phased-array receiver on IHP SG13G2. Two first-order voltage-mode all-pass cells give about 110 ps of group delay that stays flat from 0.3 to 3 GHz. At power-up a calibration loop trims the load current of both cells, so the response stays flat over process, supply (1.08 to 1.32 V) and temperature (−40 to 85 °C), and then releases the mute.

Each cell is a common-source sg13_lv_nmos device with an rppd feedback resistor R1 from drain to gate, a PMOS current-source load, and a lumped 0.47 nH source inductor that stays outside the drawn core. An AC-coupled PMOS source follower drives each gate. A slow DC servo beside each cell holds its drain at its gate through the follower's bias resistor, so R1 carries no DC current and M1 takes its load's current whatever the bias stacks' offsets. A constant-gm reference biases the followers, and a 5-bit DAC, a chain of five mirrors that each switch one ratio, sets the load current in steps of about 7% of itself. A DC replica of one follower and cell at 1/4 of the current is stepped by 45 mV, and a fast servo of its own trims vbr, the replica follower's gate bias, until the first bit's trial and then holds. Three AC-coupled gain stages with stored offsets (45 dB) and a StrongARM comparator compare the replica's gain against a kit-resistor divider, whose tap leg is 5% rsil so that its ratio k rises with temperature, and a SAR search in SystemVerilog picks the code. The followers, cells, servos, replica and DAC form one drawn core, and the channel is signed off on Magic's netlist of it as extracted, finger by finger.

```
             frontend                  core (drawn)                                  100 fF
 in ──┬──[mute]──┬─ Cc ─ FOL1 ─┬─ R1 ─┬─ d1 ─ Cc ─ FOL2 ─┬─ R1 ─┬── out ───||──
      R_term     vb    │  Rb    g1      M1           │  Rb  g2      M2
      │                vs1 <── servo 1 (d1, g1)       vs2 <── servo 2 (out, g2)
     vss                        load(vbp)                  load(vbp)      src1, src2 ── L1, L2 (off core)
 reference ── ibias, vbpf ──> trimdac ── vbp ──> loads of cell 1, cell 2, replica
     vb, vbr <── ivb, ivbr (copies of the DAC current, 1/10 of a cell)
     vbr <── replica servo (d_r, g_r; tracks until hold, then holds on its own capacitor)
 calnet: 12 uA ladder ── rstep ──> replica ── d_r ─ R_c1 copy ─ Cs ─┐
         divider tap (k), leg R_c1 ──────────────────────────── Cs ─┴─ 3 stored gain stages ── comparator ── dec ──> quedal_cal ── code[4:0], hold
```

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics, calibration sequence and the model's agreement with the transistors, with the main curves.

## Results

The channel is simulated on Magic's netlist of the drawn core as extracted, with every other block on its schematic. The calibration runs on transistors with the logic in the loop at each corner, out of a supply ramp. Unmarked figures below are from `signoff sim signoff/quedal.toml BENCH --corner X`, one bench at one corner, on the netlists of commit af0aee6 (2026-12-25), which settled the calibration transient (doc/failures.md). Figures marked ‡ are from the same runs on commit 32c0722, whose vbr sink loop was the long pair on a 32 µA amplifier, and figures marked † from `signoff run signoff/quedal.toml -j 4` on commit a8ffab3, with the reference's and the calibration network's earlier form; neither was run again on af0aee6. signoff labels these figures "on the schematic", because the blocks outside the core have no layout. Figures in bold miss their limit and stand in signoff/pending.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 115.7 | 117.7 | 117.1 | 113.7 |
| Delay deviation, 0.3 to 3 GHz (%) | ≤ 15 | 10.6 | 12.9 | 13.3 | 8.5 |
| Delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 12.4 | **15.3** | **15.1** | 9.5 |
| Ripple, calibrated code (dB) | ≤ 1.5 | 0.15 | 0.20 | 0.20 | 0.14 |
| Ripple at the power-up code 16 (dB) | printed | 0.19 | 0.91 | 1.47 | 0.43 |
| Calibrated / least-ripple code | | 17 / 17 | 25 / 26 | 28 / 28 | 12 / 12 |
| Code error (LSB) | ≤ 2 | 0 | 1 | 0 | 0 |
| Calibration cycles | ≤ 64 | 63 | 63 | 63 | 63 |
| Input P1dB at 2 GHz (dBm) | ≥ −15 | −8.2 † | −8.3 ‡ | −10.8 ‡ | −8.4 ‡ |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (slow only) | | 3.87 | | |
| Supply power (mW) | ≤ 22 (tt only) | 20.5 | 20.7 | 14.6 | 21.5 |
| Phase margin of the R1 loops (deg) | ≥ 45 | 154 ‡ | 166 ‡ | 137 | 167 |
| Phase margin of the cells' servos (deg) | ≥ 45 | 70.2 ‡ | 74.9 ‡ | 61.5 | 64.9 |
| Phase margin of the replica's servo (deg) | ≥ 45 | 82.1 ‡ | 87.1 ‡ | 90.3 | 87.7 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.1 ‡ | 12.2 ‡ | 7.4 ‡ | 11.7 ‡ |
| Model group-delay error at 2 GHz (%) | ≤ 5 | 3.1 | 4.1 † | 3.3 | 1.8 † |

The two servo rows are the project's own, at the specification's 45°. A phase margin of 180° means that the loop gain never reaches unity. The loop bench opens R1 in the cells' schematic, because the drawn core joins R1 to the gate inside, and opens each servo between its output and the node it drives. The power row is judged at tt only, and the other corners are printed.

trim_code is met at every sign-off corner: the calibration transient now lands within one code of the model bench's DC search (17 at tt and 27 at slow_cold on af0aee6's netlists, 26 at slow and 11 at fast on a8ffab3), and the noise row is met at slow with it. Over 20 mismatch samples at tt, `signoff sim signoff/quedal.toml model --corner tt` on 32c0722 gave code errors of 0 to 3 LSB (5 samples at 0, 8 at 1, 6 at 2 and 1 at 3), as the sign-off run of a8ffab3 did, so trim_mismatch misses by one sample in the new LSB of about 7%, against 0 to 2 LSB in the old LSB of 8.1% on commit 5e901d7 (doc/attempts/trim_mismatch.md); the row stands in signoff/pending. The comparator cell's offset at its own inputs has a sigma of 1.50 mV (limit 2 mV, same run), and the residual of the offset-stored chain, which the model's search uses, 21 µV (a8ffab3). The 3 nV/rtHz noise row and the 4 GHz delay row are stretch rows; both are missed at slow, and the 4 GHz row also at slow_cold. The model row compares the channel model's group delay at 2 GHz with an .ac of the same netlist at the least-ripple code. The calibration logic's testbench and reset test report no failure, and its OpenROAD flow closes with 6.86 ns of setup slack at the slow corner, 0.13 ns of hold slack at the fast corner and no routing violation (a8ffab3; the logic has not changed since). The open items are listed in signoff/pending.

The crossings of the specification's ranges are a sign-off configuration of their own (signoff/crossings.toml). doc/crossings.md holds the table of its whole run in the CI run of commit e07e427, which had the 32 µA vbr sink amplifier of 32c0722: every crossing calibrates in 63 cycles with at most 0.30 dB of ripple and 14.9% of delay deviation (slow_cold with 1.1 L), every loop row holds, and calibrated against least-ripple codes are 18 / 16 (fs), 17 / 18 (sf), 31 / 20 (slow_bcs), 19 / 15 (fast_hot), 18 / 18 and 18 / 16 (tt with 0.9 and 1.1 L) and 28 / 29 and 28 / 27 (slow_cold with 0.9 and 1.1 L). trim_code misses at slow_bcs by 11 LSB and at fast_hot by 4 (doc/attempts/crossing_trim_code.md). In the CI run of 87f4fbf, with the short vbr sink pair of af0aee6, the loop bench stopped at fs, because the replica servo's loop gain there is 0.028 at DC, and fs calibrated 3 codes from its least-ripple code; the cause is open (doc/failures.md, signoff/pending). The greatest supply power over the corners and crossings is 30.3 mW, at slow_bcs with code 31.

## Servos

Each cell's servo (cells/servo.sp) senses d and g through 20 kΩ rhigh resistors, compares them in a long-channel pair on a sixteenth of an ibias unit, and drives the follower's bias resistor R_b through a degenerated PMOS into a resistor to ground. The pole of R_b and Cc near 0.86 MHz sits inside its loop, so the loop crosses unity near 0.15 MHz. The replica's servo (cells/replica_servo.sp) compares d_r and g_r and drives a current into vbr, whose stack stays as feedforward, so it only trims the stack's offset. It tracks through reset and the first bit's code-settling phase and holds on a 2 pF capacitor behind a transmission gate from the logic's hold output, which rises at tick 6 of the first bit and stays high to the end of the search. The stack's offset is a voltage, and a current into vbr trims it by a voltage, so one correction serves every code.

| Figure | Aim | tt | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| Cells' servos, unity crossing (MHz) | below 0.29 | 0.16 ‡ | 0.12 ‡ | 0.15 | 0.24 | loop bench |
| Cells' servos, DC loop gain | | 26.3 ‡ | 13.7 ‡ | 27.0 | 43.5 | loop bench |
| Replica's servo, unity crossing (MHz) | | 6.9 ‡ | 4.5 ‡ | 2.4 | 5.6 | loop bench |
| Replica's servo, DC loop gain | | 16.4 ‡ | 11.4 ‡ | 10.8 | 12.2 | loop bench |
| Replica's step gain after the real hold against an ideal hold (LSB) | under 0.1 | 0.07 ‡ | **0.12** ‡ | 0.09 | 0.02 | loop bench |
| Time from done until the delay at 1 GHz is within 1% of its final value (µs) | printed | 0 | 2.90 | 4.62 | 1.14 | channel bench |
| Supply power of the three servos (mW) | under 0.5 | 0.12 | 0.12 | 0.07 | 0.13 | operating point, schematic |

The bench figures are from `signoff sim signoff/quedal.toml loop --corner X` and `channel --corner X` on the netlists of commit af0aee6, and those marked ‡ on 32c0722 (the 32 µA vbr sink amplifier), on Magic's netlist of the core as extracted with the rest on schematics. At tt the calibrated code 17 moves the delay by less than 1% from the power-up code, so the delay is within 1% from the start. The delay settles for up to 4.6 µs after done (slow_cold), because the calibrated code now lies further from the power-up code 16 at the slow corners than before (28 against 23), and the cells' servos follow that step. The power is from an operating point of the schematic channel at each corner's calibrated code with the servos on a supply of their own (commit 5e901d7), and the same schematic gave the delay near 0.3 GHz and the noise at 2 GHz within 0.03% of the figures with the servos' outputs forced to their operating levels (tt and slow). The layout adds 0.2 fF on g1 and g2, 4.8 fF on d1 and 0.9 fF on out (Magic's extraction with and without the servos), under the 10 fF aim. The hold-step figure missed its aim at slow on 32c0722 by 0.02 LSB; it is 0.09 LSB at slow_cold on af0aee6, whose short vbr sink settles faster, and tt and slow were not run again. It is not a charge step of the hold switch, because a wider and a narrower switch both read worse at tt: vbr still moves during the 20 ns from the step to the strobe while the servo holds. It is in signoff/pending.

## Netlist form

Magic extracts every finger of a transistor as a device of its own. The kit's PSP does not give that form the capacitance of the same fingers under ng, because the overlap terms of a device with ng do not grow with its finger count (40 fingers of 5/0.13 µm show 148 fF gate-drain and 314 fF gate capacitance at tt, one device with ng = 40 shows 108 and 236 fF). The extracted rows (delay, deviation, ripple, noise and the least-ripple code that trim_code compares with) are therefore judged on Magic's netlist as extracted. The two forms share their DC operating point, so the calibration transient of the channel, noise, P1dB and loop benches runs on the same netlist with the core's fingers merged into ng devices (quedal/fingers.py), which is about ten times faster. The tone of the P1dB bench runs on the merged form too, because compression is a row on schematic transistors, which carry ng.

`make forms` runs the channel bench's calibration and 32-code sweep on both forms. On commit 58e73f9 it gave:

| Corner | Netlist | Calibrated code | Least-ripple code | Delay at 1 GHz (ps) | Deviation (%) | Ripple (dB) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | as extracted | 10 | 10 | 109.9 | 7.2 | 0.14 | 18.9 |
| tt | merged | 10 | 4 | 95.8 | 11.9 | 0.43 | 18.9 |
| slow_cold | as extracted | 23 | 23 | 110.3 | 10.3 | 0.18 | 13.3 |
| slow_cold | merged | 23 | 14 | 95.7 | 15.7 | 0.53 | 13.3 |

Both forms calibrate to the same code at both corners, and every calibration ends in 63 cycles. The delay, deviation and ripple columns are taken at the calibrated code. The merged form reads 14 ps less delay, and its least-ripple code lies 6 and 9 codes lower, so a design centred on it misses trim_code on the extracted netlist, as the earlier design did (doc/failures.md). At tt the P1dB bench gave −8.13 dBm with the tone on the merged form (CI run of cd3bf62) and −7.68 dBm on the form as extracted (`signoff sim signoff/quedal.toml p1db --corner tt` on commit 15379ea).

## Calibration

| Parameter | Value |
|---|---|
| Clock | 100 MHz |
| Minimum reset (rst_n low) after VDD is valid | 0.5 µs |
| Cycles per bit | 12 (code settling 7, release 1, step 2, strobe 1, latch 1) |
| Offset storage | during the code-settling phase, while zero is high |
| Reset release to done | 63 cycles |
| Power-up code | 16 |
| DAC | exponential, 6.4 to 7.8% a code (9 to 15% at code 16), about 16 to 125 µA of master current at tt |
| Divider ratio k | 1.018 at 27 °C, rising about 150 ppm/K |
| Replica servo | tracks through reset and the first bit's code settling, holds from its tick 6 to done |

k is 1.018, fitted with the select's loads from the replica's gain at the least-ripple code in 32-code sweeps of Magic's netlist (README, Trim authority and range). The tap leg is 5% rsil (3100 ppm/K against rppd's 170 ppm/K) for the 160 ppm/K that the least-ripple point rises by from −40 to 85 °C at ss. The model bench of the sign-off run of a8ffab3 reads the divider's ratio as 1.021 (tt), 1.032 (slow), 1.011 (slow_cold) and 1.009 (fast), and one code near the least-ripple code moves the comparator input by 0.08 mV (slow, where the replica's gain flattens near the top of the range) to 0.84 mV (fast).

### Mismatch budget

The code error over 20 mismatch samples at tt is judged by the model bench on transistors. `python3 -m sizing.mismatch_budget --corner CORNER --seeds 5 --jobs 3 --extracted build/extracted/core.spice` turns mismatch on for one device group at a time (5 seeds a group) on Magic's netlist as extracted with the servos, at tt and at slow_cold, each in its own LSB. It ran on commit 1ee157d, before the vbr stack was drawn one instance a finger. One LSB moves the comparator input by 1.00 mV at tt and 0.28 mV at slow_cold (median over the runs).

| Group | tt trim sigma (LSB) | slow_cold trim sigma (LSB) |
|---|---|---|
| Servos (both cells' and the replica's) | 0.52 | 0.59 |
| Replica with its vbr stack and DAC copy | 0.34 | 0.48 |
| Cells and followers | 0.00 | 0.45 |
| DAC | 0.26 | 0.28 |
| Divider k | 0.11 | 0.22 |
| Offset-stored gain and comparator | 0.03 (33 µV) | 0.04 (14 µV) |
| kT/C on Cs (2 pF, 63 µV rms), estimate | 0.06 | 0.23 |
| All noise in one decision (104 µV rms), estimate | 0.10 | 0.38 |

The noise terms are estimates from kT/C and the first stage's thermal noise, because ngspice's transient carries no noise. Two things limit what these figures say. A sample's trim is its crossing less the least-ripple code plus one half, and at tt the ripple at codes 9 and 10 differs by under 0.01 dB, so a group that only moves the least-ripple code across that flat minimum reads up to half a code, and a group that never moves it reads zero (the cells at tt). The figures therefore bound each group's share, and five seeds give each sigma only to about ±35%. Second, every group read a mean trim of −1.33 LSB at tt and about −2.7 LSB at slow_cold, also the groups that move nothing, against −0.03 LSB at tt on the kit's nominal models. The kit's resistor models in its mismatch libraries draw the number of standard deviations with a mean of one, not zero, so in every mismatch sample, the sign-off's own included, each resistor sits one standard deviation of its own mismatch high on average (R1's unit 0.68%, doc/failures.md). On the tt netlist this alone moves the crossing down by 0.28 codes and the least-ripple point up by about 0.35 codes.

The 20 samples of the sign-off run measure the whole directly. `python3 -m sizing.trim_spread build/signoff/quedal` takes them as continuous values, the crossing of the replica's gain with k and the least-ripple point from a parabola through the three least ripples. The crossing has a spread of 1.07 codes and the least-ripple point one of 0.86 codes, with a correlation of 0.38, so their difference spreads by 1.08 LSB with a mean of −0.07 LSB. The crossing carries the larger part: the replica's gain at code 10 spreads by 0.024 (1.08 LSB), some of it through the DAC and vbp, which the cells share, while the divider ratio spreads by 0.09 LSB and the stored offset by 21 µV. trim_mismatch is met on these 20 samples, and the attempts and this analysis are in doc/attempts/trim_mismatch.md. The model's 200 draws from the samples' spread are in doc/model_records.md: of 200 draws that shift the nominal replica gain curve and the comparator's offset by the samples' spread, 97.0% lie within 2 LSB and the worst is 3 LSB (`python3 -m sizing.model_records --samples-from` on the sign-off run of 5e901d7). The draws keep the nominal least-ripple code, so they leave out the cells' own spread.

## Trim authority and range

Each cell's all-pass transition, 1/(2π·L·gm1), lies near 9 GHz, above the band, so within the band the code moves the low- and high-frequency gain nearly alike, and a tilt that the DC replica cannot see moves the least-ripple code by several codes. The DAC therefore steps the cell current by a fixed fraction rather than a fixed amount. Each of its five bits switches the ratio of one mirror in a chain (12/11, 20/17, 15/11, 20/11 and 32/10 from bit 0 to bit 4), so one code moves the current by 6.4 to 7.8% at every code and corner, and by 9 to 15% at the step from code 15 to 16, where every bit changes (DC sweeps of the DAC's schematic at tt, slow, slow_cold, fast and fast_hot). The ratios are set above the plain powers of 1.07, because each stage's drain follows the next stage's diode and shrinks its ratio by 5 to 19% in the log. The mirrors use w=1u l=2u units (w=3u l=2u in bit 4), which settle to 1% of a code step within 16 to 42 ns at slow_cold, and the input diode and bit 0 keep the 1/1 µm unit because the servos' tails mirror the same diode.

The range is placed by the zero-tilt codes, not by the current. The in-band tilt rises with the code up to about 9 mA a cell and falls again above it, with the replica's gain peaking at the same current (32-code sweeps of Magic's netlist, doc/failures.md), so the top code sits near that current at 85 °C and 1.08 V. The bottom lies where the tilt still moves at every corner but fs, whose tilt stays near zero below about 35 µA of master current. The delay select's devices sit on cell 2's drain in every bench (README, Delay select), and they raise the zero-tilt current by two to four codes at every corner, because the output select's coupling capacitor and switches add to that drain.

| Corner or crossing | Zero-tilt code | Tilt at codes 0 and 31 (dB) | Gain at 1 GHz at codes 0 and 31 (dB) | Calibrated / least-ripple code |
|---|---|---|---|---|
| tt | 17.0 | −1.38, +0.68 | −11.0, +2.2 | 17 / 17 |
| slow | 26.1 | −1.97, +0.00 | −12.3, −0.4 | 25 / 26 |
| slow_cold | 28.1 | −2.28, +0.27 | −16.6, −0.5 | 28 / 28 |
| fast | 11.9 | −0.78, +0.91 | −7.8, +4.0 | 12 / 12 |
| fs | 16.1 | −0.31, +0.86 | −9.3, +2.3 | 18 / 16 |
| sf | 18.0 | −1.49, +0.44 | −11.1, +2.3 | 17 / 18 |
| slow_bcs | 20.1 | −0.79, −0.12 | −12.9, −2.6 | 31 / 20 |
| fast_hot | 15.3 | −0.82, −0.44 | −11.0, +0.1 | 19 / 15 |
| tt, 0.9 L | 18.5 | −1.58, +0.65 | −11.0, +2.2 | 18 / 18 |
| tt, 1.1 L | 15.8 | −1.18, +0.67 | −11.0, +2.2 | 18 / 16 |
| slow_cold, 0.9 L | 29.5 | −2.52, +0.14 | −16.6, −0.5 | 28 / 29 |
| slow_cold, 1.1 L | 26.9 | −2.04, +0.37 | −16.6, −0.6 | 28 / 27 |

The zero-tilt codes, tilts and gains of the corners are from `signoff run signoff/quedal.toml -j 4` on commit a8ffab3 and those of the crossings from `signoff run signoff/crossings.toml -j 4` on commit b2eaa0c (the same design; the later commit adds the select's cells to the crossings' configuration), both on Magic's netlist of the core as extracted. The calibrated and least-ripple codes are from `signoff sim` of the channel bench at each corner on the netlists of af0aee6 and from the CI run of e07e427 at each crossing, whose changes to the reference and the calibration network leave the forced-code sweeps as they were (the crossings' zero-tilt codes read the same to 0.1 code). Every zero-tilt code but slow_cold with 0.9 L (1.5 codes from the top) lies at least 2 codes inside the range, and the tilt moves by 0.7 to 2.7 dB over the range, least at slow_bcs and fast_hot, where it rises to about +0.4 dB near code 25 and falls again toward the top. The four-cell mode's zero-tilt codes at slow and slow_cold lie beyond the range (README, Delay select). The greatest supply power over the corners and crossings is 30.3 mW, at slow_bcs with code 31 (CI run of e07e427).

The divider's ratio k is 1.018 at 27 °C, fitted from the replica's gain at the least-ripple code in 32-code sweeps of Magic's netlist with the select's loads (`python3 -m sizing.calsweep --extracted build/extracted/core.spice`, commit 181239a): 1.007 at tt, 1.036 at slow, 1.016 at slow_cold, 1.002 at fast, 0.980 at fs, 1.041 at sf, 0.922 at slow_bcs, 0.968 at fast_hot, 1.045 at tt with 0.9 L and 1.033 at slow_cold with 0.9 L. With the servos in, the least-ripple point rises by 0.020 from −40 to 85 °C at ss (about 160 ppm/K), so 5% of the tap leg is rsil, which gives about 150 ppm/K. Its cause is the followers' bias, which follows the constant-gm reference (7.4 µA at slow_cold, 12.2 µA at slow): with the followers' current raised by 20% at slow_cold, the least-ripple point moved from code 26 to 29 and the replica's gain there by 0.083, while the replica's gain at code 26 moved by only 0.053 (Magic's netlist with the DAC's schematic, commit 6b5c6f7). The devices' own temperature slopes take back part of that, so the share is set on the measured 160 ppm/K and not on the followers' term alone. The spread that remains is not a temperature term. At slow_bcs and slow the least-ripple point differs by 0.114 of replica gain with only the passives' corner changed, because R1·Cd sets the drain's time constant and the replica sees R1 at DC only, and fs and sf differ by 0.061 with the PMOS followers' speed. No divider follows those, so slow_bcs and fast_hot stay outside 2 LSB (doc/attempts/crossing_trim_code.md).

## Delay select

The four-cell delay select of the next work stands on the channel's schematic already, so that the range and k are fitted with the loads that cell 2's drain will have. cells/channel.sp carries it with a parameter long (0 for two cells, the default in every bench, 1 for four). The drawn core is unchanged apart from its new vbp port.

| Device | Size | Why |
|---|---|---|
| FOL3's gate switch (cells/gated_follower.sp) | NMOS 40/0.13 µm, 8 fingers | about 30 Ω at the follower's gate level near ground, 11 ps against its 0.38 pF; open in the two-cell mode, so cell 2's drain sees FOL3's 3 pF coupling capacitor in series with about 30 fF |
| Output select (cells/outselect.sp) | 3 pF coupling capacitor from each of cell 2's and cell 4's drains, a 60 kΩ rhigh to ground and an NMOS 20/0.13 µm switch to the pin | a pass switch at the drains' 0.5 to 0.6 V measures 2 to 32 kΩ at ss and 1.08 V, so the pin is AC-coupled and sits at ground; 0.5 dB of flat loss against the pin's 0.18 pF |
| Second pair's bias gates (cells/select.sp) | transmission gates on vbpf and vbp with PMOS pull-ups to vdd | stand in for the next work's power-down; they switch the second pair's followers and loads off in the two-cell mode |

The mode is a strap from the parameter to a kit-transistor inverter, because the pin is not drawn yet. The second pair's servos stay biased in the two-cell mode (about 1 µA each), because with their tails off the operating point did not converge.

In the two-cell mode the output select costs most: it adds about 8 ps of nearly flat delay and 0.46 dB of flat loss, and with the earlier linear DAC it moved the least-ripple code up by 5 to 6 codes at slow and slow_cold, while the open gate switch moved it by under one code (`signoff sim signoff/quedal.toml channel` at slow and slow_cold on commit c9fbaa8 and a variant with the output select replaced by a wire, extracted core).

The four-cell mode was run once with FOL3, cells 3 and 4 and their loads on schematic transistors behind the closed switch (`PYTHONPATH=. python3 sizing/fourcell.py`, forced-code sweeps of all 32 codes on the extracted core, commit 89b1ec3), judged at its least-ripple code because its own k is the next work's:

| Corner | Least-ripple code | Delay at 1 GHz (ps) | Deviation, 0.3 to 3 GHz (%) | Ripple (dB) | Tilt at codes 0 and 31 (dB) | Zero-tilt code |
|---|---|---|---|---|---|---|
| tt | 24 | 208.0 | 14.9 | 0.42 | −2.88, +0.05 | 24.5 |
| slow | 28 | 215.9 | 10.9 | 0.86 | −3.64, −1.08 | none in the range |
| slow_cold | 31 | 211.8 | 13.4 | 0.59 | −3.96, −0.37 | none in the range |
| fast | 19 | 206.1 | 14.2 | 0.42 | −2.16, +0.33 | 19.3 |

The deviation stays under 15% at every corner, against the review's estimate of 15.5% at slow, so no cut of τC on the follower-loaded drains was made. Variants of the channel on commit c9fbaa8 budget it: FOL3's input on cell 2's drain adds 2.7 points at slow and 3.4 at slow_cold and moves the least-ripple code up by 8 to 9 codes of the linear DAC, and the select devices take 2.8 and 2.4 points off the deviation but add 0.4 to 0.5 dB of ripple with the droop of the output select. The mode's open problem is its tilt: three of four drains carry a follower's input, so the cells want more current than the two-cell mode and the range ends before the tilt reaches zero at slow and slow_cold. The mode needs its own range (for example a fixed share of bit 4's stage switched in with the mode) as well as its own k, which belong to the next work.

## Core layout

layout/core.py draws the core as one top cell from the kit's PCells, with FOL1, cell 1, FOL2 and cell 2 in one row, the coupling capacitors above their followers, each cell's servo beside its cell with its sense resistors standing on R1's ends, the replica and its servo beside cell 2, and the DAC's five mirrors at the row's east end, each in common-centroid rows of unit devices with a dummy at each end and a tie strip under each row. The servos' pairs and mirrors are one-finger units in an a b b a order, and each servo's 2 pF capacitor lies above its pair. `make layout` writes build/gds/core.gds, and `make layout-png` the picture below. `signoff run signoff/core.toml` checks it with KLayout's DRC and netgen's LVS, extracts its capacitance with Magic, and holds one row on the core alone: the group delay at 1 GHz at code 16 with bench bias must be at least the specification's 50 ps. In `signoff run signoff/core.toml` on commit 212986e (SIGNOFF PASS) it is 107.2 ps (tt), 116.4 ps (slow) and 102.2 ps (fast) on the extracted core with 0.47 nH inductors, with zero DRC errors, an LVS match and the planted layout fault caught. The core's area is 43,234 µm² (43,907 µm² with the linear DAC).

![core layout](doc/core_layout.png)

The wiring on the signal nodes, summed from the capacitors of `make extract` on commit 5e901d7 (the layout has not changed since the servos were drawn):

| Node | Extracted wiring (fF) | Added by the servos (fF) | Schematic estimate before drawing (fF) |
|---|---|---|---|
| g1, g2 | 159.2 | 0.1, 0.2 | 100 |
| d1 | 109.0 | 4.8 | 120 |
| out | 81.2 | 0.9 | 60 |

`python3 -m layout.rules build/gds/core.gds` measures two of the kit's rules on the drawn core: every N+ area outside an n-well within 20 µm of a contacted substrate tie (LU.b), and the space beside wide metal (0.22 µm on Metal1 wider than 0.3 µm, 0.24 µm on Metal2 to Metal5 wider than 0.39 µm, over a run above 1 µm; 0.6 µm where width and run pass 10 µm; 5 µm on TopMetal2 wider than 5 µm over a run above 50 µm). It finds no violation on the core. Its tests run it on small layouts that tests/cases/make_rule_cases.py writes, each with a known number of violations.

## Set-up

The machine image provides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff` is a tool the project needs, and only a run that ends in SIGNOFF PASS is signed off. The layout script runs in `$PYTHON_EXE`, which carries KLayout's Python module, and needs gdstk (layout/requirements.txt). Every package that the project imports is served by the package registries. `.ci/run` installs them into two virtual environments under build/, because a distribution's own python3 refuses pip (PEP 668): build/venv for requirements.txt, which it puts first on PATH for the benches, and build/venv-layout on `$PYTHON_EXE`, which sees its KLayout module and adds gdstk.

Run the channel at the typical corner:

    make channel CORNER=tt

Run the tests (build and draw, pytest, the layout rules, then the whole sign-off run of the core, the channel and the crossings, as CI does):

    make ci

The crossings of the specification's ranges are a configuration of their own (signoff/crossings.toml), which `make signoff` runs with the other two. `make crossings` runs it alone, and `make crossings-table` writes doc/crossings.md from its last run.

Runs too long for CI are make targets whose results are recorded in doc/ or here: `make calsweep` (32-code sweeps of Magic's netlist that set k), `make forms` (the channel on both netlist forms, above) and `make model-records` (the model's ripple and delay at every code of each corner and crossing, and the trim error of 200 mismatch draws, doc/model_records.md). `python3 doc/curves.py build/signoff/quedal doc` draws the datasheet's curves from the folders of a sign-off run.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, where it must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| r1_gate_end_open | R1's gate-end via stack left out of the core's layout | LVS of signoff/core.toml |
| divider_leg_width | the divider's tap leg drawn at half width, which nearly doubles k, so the search runs to code 31 at every corner | trim_code |
| startup_kick_node | the start-up kick device drawn on nbias instead of pbias | startup |
| cal_keep_sense | the SAR keeps the trial bit on the wrong sense of dec | logic_bench |

The divider fault moves the model's figures too (the divider ratio, the searched code and the code error), and the channel bench's code error is the item that it is declared to fail. Since commit 32c0722 trim_code is met at every sign-off corner without the fault, and the CI run of e07e427 counted all three faults of this configuration as caught.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, the servos included; core.sp, channel.sp and quedal.sp are the levels above the leaves |
| rtl/quedal_cal.sv | SAR calibration logic |
| benches/ | the command benches channel, noise, p1db, loop and model, and the start-up and core decks |
| quedal/ | measurement code (`measure.py`), the bench decks (`bench.py`), the channel model and its trim error (`model.py`), the model's parameters from a netlist's operating point (`netlist.py`, `parameters.py`) and the finger merge of Magic's netlist (`fingers.py`) |
| layout/ | the core's layout script, its drawing helpers, the picture and the rule measures |
| sizing/ | gm/ID tables, the design-point estimate, the calibration sweeps that set k, the mismatch budget and the trim's spread over a run's samples, the crossings' table, the comparison of the two netlist forms and the model records |
| flow/ | the OpenROAD flow of the calibration logic, its constraints and the reader of its reports |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the datasheet and its curves (`curves.py`), review findings, design failures, attempts, crossings, model records, the flow and the layout picture |
| tests/ | tests of the measurement, model, finger merge, rule and flow-report code; tests/cases holds the generator of the rule test layouts, tests/faults the planted faults, tests/logic the self-checking bench and reset test of the calibration logic (`make logic-bench`) |
