# QUEDAL

QUEDAL is a wideband true-time-delay IP for the element channels of a phased-array receiver on IHP SG13G2. Two first-order voltage-mode all-pass cells give about 110 ps of group delay that stays flat from 0.3 to 3 GHz. At power-up, with the input muted, a calibration loop trims the load current of both cells for a flat response at any process, supply (1.08 to 1.32 V) and temperature (−40 to 85 °C), and then releases the mute. The trim holds the response flat at the supply and temperature present when calibration runs.

Each cell is a common-source sg13_lv_nmos device with an rppd feedback resistor R1 from drain to gate, a PMOS current-source load, and a lumped 0.47 nH source inductor that stays outside the drawn core. An AC-coupled PMOS source follower drives each gate. A slow DC servo beside each cell holds its drain at its gate through the follower's bias resistor, so R1 carries no DC current and M1 takes its load's current whatever the bias stacks' offsets. A constant-gm reference with a cascoded core sets the currents, and an amplifier sets the followers' gate bias vbpf so that a reference follower unit has its drain at the cells' gate level, where the followers' current sources have theirs, which holds the followers' current within about 5% from 1.08 to 1.32 V. A 5-bit DAC, a chain of five mirrors that each switch one ratio, sets the load current in steps of about 7% of itself. A DC replica of one follower and cell at 1/4 of the current is stepped by about 40 mV, and a fast servo of its own trims vbr, the replica follower's gate bias, until the first bit's trial and then holds. Three AC-coupled gain stages with stored offsets (45 dB) and a StrongARM comparator compare the replica's gain against a kit-resistor divider, whose tap leg is part rsil and part rhigh, so that its ratio k follows the passives' corner and the temperature as the least-ripple point does, and a SAR search in SystemVerilog picks the code. While done is low, a 240/0.13 µm NMOS shunts the in pin to vss, which lowers the gain from the source by 18 dB or more over the band, and the servos keep running. The followers, cells, servos, replica and DAC form one drawn core, and the channel is signed off on Magic's netlist of it as extracted, finger by finger.

```
             frontend                  core (drawn)                                  100 fF
 in ──┬─────────┬─ Cc ─ FOL1 ─┬─ R1 ─┬─ d1 ─ Cc ─ FOL2 ─┬─ R1 ─┬── out ───||──
      R_term  [mute]    │  Rb    g1      M1           │  Rb  g2      M2
      │         │       vs1 <── servo 1 (d1, g1)       vs2 <── servo 2 (out, g2)
     vss       vss              load(vbp)                  load(vbp)      src1, src2 ── L1, L2 (off core)
 reference ── ibias, vbpf ──> trimdac ── vbp ──> loads of cell 1, cell 2, replica
     vbpf <── bias amplifier (a follower unit's drain held at ivb, the cells' gate level)
     vb, vbr <── ivb, ivbr (copies of the DAC current, 1/10 of a cell)
     vbr <── replica servo (d_r, g_r; tracks until hold, then holds on its own capacitor)
 calnet: 10 uA ladder ── rstep ──> replica ── d_r ─ R_c1 copy ─ Cs ─┐
         divider tap (k), leg R_c1 ──────────────────────────── Cs ─┴─ 3 stored gain stages ── comparator ── dec ──> quedal_cal ── code[4:0], hold
```

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics, calibration sequence and the model's agreement with the transistors, with the main curves.

## Results

The channel is simulated on Magic's netlist of the drawn core as extracted, with every other block on its schematic. The calibration runs on transistors with the logic in the loop at each corner, out of a supply ramp. Gain, ripple, delay and the least-ripple code are taken from the in pin to out, and noise is referred to the in pin with the source resistor noiseless; the mute's attenuation is taken from the 50 Ω source's emf to out, because the mute shunts the pin itself. Every figure below is from the CI run of commit 58a06ac (`.ci/run` on a clean clone, which runs `signoff run` of each configuration). signoff labels these figures "on the schematic", because the blocks outside the core have no layout. Figures in bold miss their limit and stand in signoff/pending.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 117.0 | 117.4 | 118.2 | 117.2 |
| Delay deviation, 0.3 to 3 GHz (%) | ≤ 15 | 8.8 | 13.1 | 12.1 | 4.6 |
| Delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 10.0 | **15.7** | 13.6 | 4.7 |
| Ripple, calibrated code (dB) | ≤ 1.5 | 0.19 | 0.19 | 0.25 | 0.17 |
| Ripple at the power-up code 16 (dB) | printed | 0.21 | 0.76 | 1.32 | 0.69 |
| Calibrated / least-ripple code | | 15 / 15 | 24 / 25 | 26 / 27 | 7 / 8 |
| Code error (LSB) | ≤ 2 | 0 | 1 | 1 | 1 |
| Calibration cycles | ≤ 64 | 63 | 63 | 63 | 63 |
| Mute's attenuation, least over 0.3 to 3 GHz (dB) | ≥ 10 | 20.3 | 18.1 | 19.5 | 21.7 |
| Input P1dB at 2 GHz (dBm) | ≥ −15 | −8.2 | −8.2 | −10.8 | −8.7 |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (slow only) |  | 3.81 |  |  |
| Supply power (mW) | ≤ 22 (tt only) | 18.4 | 20.7 | 14.0 | 16.8 |
| Phase margin of the R1 loops (deg) | ≥ 45 | 163 | 165 | 139 | 179 |
| Phase margin of the cells' servos (deg) | ≥ 45 | 71.5 | 73.2 | 60.6 | 68.6 |
| Phase margin of the replica's servo (deg) | ≥ 45 | 93.3 | 91.7 | 90.5 | 91.4 |
| Phase margin of the follower bias loop (deg) | ≥ 45 | 91.4 | 93.1 | 91.9 | 90.4 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.9 | 13.8 | 8.3 | 11.7 |
| Model group-delay error at 2 GHz (%) | ≤ 5 | 2.5 | 4.1 | 3.3 | 2.0 |

The mute row and the rows of the servos and the follower bias loop are the project's own; the loop rows are at the specification's 45°. A phase margin of 180° means that the loop gain never reaches unity. The loop bench opens R1 in the cells' schematic, because the drawn core joins R1 to the gate inside, opens each servo between its output and the node it drives, and opens the follower bias loop between its amplifier's output and vbpf. The power row is judged at tt only, and the other corners are printed.

trim_code is met at every sign-off corner, within one code (15 against 15 at tt, 24 against 25 at slow, 26 against 27 at slow_cold and 7 against 8 at fast), and the noise row is met at slow with 3.81 nV/rtHz. The model bench's DC search of the same run lands on 15 at tt, 23 at slow, 25 at slow_cold and 7 at fast; the calibration transient lands one code above it at slow and slow_cold. Over 20 mismatch samples at tt in the same run, the code error is 0 at 5 samples, 1 at 9, 2 at 4, 3 at one (sample 10) and 14 at one (sample 5), so trim_mismatch misses and stands in signoff/pending. In sample 5 the model bench's stepped operating points at codes 1, 3, 15 and 18 found a state with rstep and the tap near 1 V instead of 0.1 V, and its search ended at code 1 (doc/failures.md); the other 19 samples spread as before (doc/attempts/trim_mismatch.md). The comparator cell's offset at its own inputs has a sigma of 1.50 mV over the samples (limit 2 mV). The 3 nV/rtHz noise row and the 4 GHz delay row are stretch rows; the first is missed at slow, the second at slow (15.7%). The model row compares the channel model's group delay at 2 GHz with an .ac of the same netlist at the least-ripple code. The calibration logic's testbench and reset test report no failure, and its OpenROAD flow closes with 6.86 ns of setup slack at the slow corner, 0.13 ns of hold slack at the fast corner and no routing violation. The open items are listed in signoff/pending.

The crossings of the specification's ranges are a sign-off configuration of their own (signoff/crossings.toml): fs, sf, ss with best-case and ff with best-case passives at 1.08 V and 85 °C, tt and slow_cold with 0.9 and 1.1 times the inductors, and the crossings of 1.08 and 1.32 V with −40 and 85 °C at tt, ss and ff. The CI run of 58a06ac ran it whole, and doc/crossings.md is its table, written by `make crossings-table`. In the CI run every crossing calibrates in 63 cycles, with at most 0.31 dB of ripple and 13.8% of delay deviation (slow_cold with 1.1 L); calibrated against least-ripple codes are 16 / 15 (fs), 15 / 16 (sf), 17 / 19 (slow_bcs), 12 / 13 (fast_hot), 15 / 16 (tt with 0.9 L), 15 / 14 (tt with 1.1 L), 26 / 28 (slow_cold with 0.9 L), 26 / 26 (slow_cold with 1.1 L), 21 / 21 (tt at 1.08 V and −40 °C), 18 / 18 (tt at 1.08 V and 85 °C), 14 / 15 (tt at 1.32 V and −40 °C), 12 / 13 (tt at 1.32 V and 85 °C), 17 / 19 (ss at 1.32 V and −40 °C), 16 / 17 (ss at 1.32 V and 85 °C), 14 / 15 (ff at 1.08 V and −40 °C), 6 / 8 (ff at 1.32 V and 85 °C). trim_code is met at every crossing, at 2 LSB at slow_bcs, slow_cold with 0.9 L, ss at 1.32 V and −40 °C, ff at 1.32 V and 85 °C. The loop bench stops at fs in the same run, because the replica servo's loop gain there is about 0.05 at DC and never crosses unity, so no loop figure at fs is printed; it came with the short vbr sink pair of af0aee6 and is open (doc/failures.md, signoff/pending). The greatest supply power over the corners and crossings is 24.4 mW, at tt at 1.32 V and 85 °C with code 12.

## Servos

Each cell's servo (cells/servo.sp) senses d and g through 20 kΩ rhigh resistors, compares them in a long-channel pair on a sixteenth of an ibias unit, and drives the follower's bias resistor R_b through a degenerated PMOS into a resistor to ground. The pole of R_b and Cc near 0.86 MHz sits inside its loop, so the loop crosses unity near 0.15 MHz. The replica's servo (cells/replica_servo.sp) compares d_r and g_r and drives a current into vbr, whose stack stays as feedforward, so it only trims the stack's offset. It tracks through reset and the first bit's code-settling phase and holds on a 2 pF capacitor behind a transmission gate from the logic's hold output, which rises at tick 6 of the first bit and stays high to the end of the search. The stack's offset is a voltage, and a current into vbr trims it by a voltage, so one correction serves every code. The follower bias amplifier in the reference (cells/reference.sp) is a loop of its own: it sets vbpf, the followers' gate bias, so that a reference follower unit, fed 11/6 of the core's current, has its drain at ivb, the cells' gate level, through 4.7 kΩ.

| Figure | Aim | tt | slow | slow_cold | fast | Source |
|---|---|---|---|---|---|---|
| Cells' servos, unity crossing (MHz) | below 0.29 | 0.15 | 0.12 | 0.16 | 0.21 | loop bench |
| Cells' servos, DC loop gain | | 25.0 | 16.9 | 26.6 | 39.1 | loop bench |
| Replica's servo, unity crossing (MHz) | | 3.1 | 3.2 | 2.4 | 3.9 | loop bench |
| Replica's servo, DC loop gain | | 7.4 | 8.4 | 10.5 | 8.8 | loop bench |
| Replica's step gain after the real hold against an ideal hold (LSB) | under 0.1 | 0.062 | 0.090 | **0.105** | 0.022 | loop bench |
| Follower bias loop, unity crossing (MHz) | | 3.1 | 2.7 | 2.4 | 3.7 | loop bench |
| Follower bias loop, DC loop gain | | 19.9 | 13.0 | 18.4 | 28.7 | loop bench |
| Delay at 1 GHz off its final value at done (%) | printed | 7.8 | 5.1 | 2.7 | 11.0 | channel bench |
| Time from done until the delay at 1 GHz stays within 1% of its final value (µs) | printed | 5.84 | 7.38 | 9.32 | 4.62 | channel bench |
| Supply power of the three servos (mW) | under 0.5 | 0.12 | 0.12 | 0.07 | 0.13 | operating point, schematic |

The bench figures are from the CI run of commit 58a06ac, on Magic's netlist of the core as extracted with the rest on schematics. The settling after done follows the logic's real sequence: the calibration deck, out of the supply ramp with the logic in the loop, writes the followers' gates and the cells' servos at done, and a transient continues from that state with the final code and the mute released. The transient and the delay at 1 GHz along it are taken on the core's merged form, whose delay reads about 12% below the extracted form's but approaches its final value alike, and the times are against that form's final delay. The cells' servos run through the whole search, so the code's swings during the search leave them off their final state at done, and they take 9.3 µs at the latest (slow_cold) to bring the delay within 1% of its final value; a system should wait that long after done before it relies on the delay. The power of the servos is from an operating point of the schematic channel at each corner's calibrated code with the servos on a supply of their own (commit 5e901d7), and the same schematic gave the delay near 0.3 GHz and the noise at 2 GHz within 0.03% of the figures with the servos' outputs forced to their operating levels (tt and slow). The layout adds 0.2 fF on g1 and g2, 4.8 fF on d1 and 0.9 fF on out (Magic's extraction with and without the servos), under the 10 fF aim. The hold-step figure misses its aim at slow_cold by 0.005 LSB and stands in signoff/pending. It is not a charge step of the hold switch, because a wider and a narrower switch both read worse at tt: vbr still moves during the 20 ns from the step to the strobe while the servo holds.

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
| DAC | exponential, 6.4 to 7.8% a code (9 to 15% at code 16), about 17 to 130 µA of master current at tt (16 to 125 µA in DC sweeps of the DAC's schematic with the earlier reference, whose core current was 5% lower) |
| Divider ratio k | 0.948 at tt, about 6% higher at 85 °C than at −40 °C, 7% higher with worst-case and 9% lower with best-case passives |
| Replica servo | tracks through reset and the first bit's code settling, holds from its tick 6 to done |

kratio, the divider's design value, is 0.9386, and the tap leg is 50.3% rsil and 40.1% rhigh besides rppd (README, Trim authority and range). The model bench of the same CI run reads the divider's ratio as 0.948 (tt), 1.035 (slow), 0.999 (slow_cold) and 0.836 (fast), and one code near the least-ripple code moves the comparator input by 0.54 mV (slow, where the replica's gain flattens near the top of the range) to 1.33 mV (tt).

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

| Corner or crossing | Zero-tilt code | Tilt at codes 0 and 31 (dB) | Gain at 1 GHz at codes 0 and 31 (dB) | Calibrated / least-ripple code | Delay deviation (%) |
|---|---|---|---|---|---|
| tt | 15.5 | −1.34, +0.77 | −11.2, +1.9 | 15 / 15 | 8.8 |
| slow | 24.8 | −1.95, −0.12 | −11.8, −0.5 | 24 / 25 | 13.1 |
| slow_cold | 27.0 | −2.28, +0.33 | −16.1, −0.2 | 26 / 27 | 12.1 |
| fast | 8.5 | −0.61, +1.25 | −8.6, +3.1 | 7 / 8 | 4.6 |
| fs | 15.1 | −0.32, +0.98 | −9.7, +1.9 | 16 / 15 | 12.1 |
| sf | 15.9 | −1.40, +0.47 | −10.9, +2.0 | 15 / 16 | 8.5 |
| slow_bcs | 19.1 | −0.80, −0.35 | −11.9, −3.0 | 17 / 19 | 7.4 |
| fast_hot | 13.7 | −0.77, −0.70 | −10.6, −0.3 | 12 / 13 | 5.9 |
| tt, 0.9 L | 16.4 | −1.54, +0.75 | −11.2, +1.9 | 15 / 16 | 7.3 |
| tt, 1.1 L | 14.6 | −1.14, +0.76 | −11.2, +1.8 | 15 / 14 | 10.3 |
| slow_cold, 0.9 L | 28.4 | −2.51, +0.22 | −16.1, −0.1 | 26 / 28 | 10.4 |
| slow_cold, 1.1 L | 25.8 | −2.04, +0.43 | −16.1, −0.2 | 26 / 26 | 13.8 |
| tt, 1.08 V, −40 °C | 20.9 | −1.49, +0.68 | −17.0, +0.0 | 21 / 21 | 10.4 |
| tt, 1.08 V, 85 °C | 18.2 | −1.37, −0.27 | −11.9, −0.4 | 18 / 18 | 10.4 |
| tt, 1.32 V, −40 °C | 14.6 | −1.31, +1.26 | −10.2, +3.0 | 14 / 15 | 9.2 |
| tt, 1.32 V, 85 °C | 13.4 | −1.09, +0.53 | −7.9, +2.8 | 12 / 13 | 8.6 |
| ss, wcs, 1.32 V, −40 °C | 19.0 | −2.06, +0.46 | −10.9, +4.0 | 17 / 19 | 10.5 |
| ss, wcs, 1.32 V, 85 °C | 17.1 | −1.69, +0.57 | −8.2, +2.8 | 16 / 17 | 11.9 |
| ff, bcs, 1.08 V, −40 °C | 15.0 | −0.87, +0.79 | −14.4, +0.5 | 14 / 15 | 5.5 |
| ff, bcs, 1.32 V, 85 °C | 8.4 | −0.52, +0.24 | −6.7, +2.9 | 6 / 8 | 5.6 |

The zero-tilt codes, tilts, gains and codes are from the channel bench in the CI run of commit 58a06ac, on Magic's netlist of the core as extracted. Every zero-tilt code lies at least 2.6 codes inside the range (the nearest is slow_cold with 0.9 L, at 28.4), and the tilt moves by 0.1 (fast_hot) to 2.7 dB (slow_cold with 0.9 L) over the range. The four-cell mode's zero-tilt codes at slow and slow_cold lie beyond the range (README, Delay select).

The divider follows the three things that move the replica's gain at the least-ripple point apart from the point itself. The followers' current no longer moves with the supply (README, Servos): when it rose 17% from 1.08 to 1.32 V, the least-ripple point moved faster than the replica's gain, and the crossings that pair slow transistors with 1.32 V and fast ones with 1.08 V calibrated 4 to 5 codes off (doc/failures.md). The passives' corner moves R1·Cd, which sets the drain's time constant, while the replica sees R1 at DC only: the least-ripple point needs about 7% more replica gain at worst-case passives and 9% less at best-case. rhigh spreads about 25% with its corner against rppd's 10% and rsil's 14%, so 40.1% of the tap leg is rhigh. rsil (+3100 ppm/K) and rhigh (−2300 ppm/K) together set k's rise of about 6% from −40 to 85 °C, and kratio is set at 85 °C, where the slow corners' delay deviation grows fastest with the code: with a 4% rise, the slow_cold crossing with 1.1 L calibrated one code above its least-ripple code, where its deviation was 15.16%. The shares were fitted on 32-code sweeps of Magic's netlist and the channel bench's calibration at each corner and crossing (doc/attempts/crossing_trim_code.md). What no resistor follows stays: the PMOS followers' speed separates fs and sf, and the inductor's spread of ±10% moves the least-ripple point by about one code either way at every process, so the calibrated code sits between the two.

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

The CI run of 58a06ac took 4541 s on this machine's 8 cores (its 'ci wall time'), against the specification's aim of 30 minutes: most of it is the model bench's 20 mismatch samples and the divider fault's channel benches, each an operating point per code on the netlist as extracted, finger by finger. The crossings of the specification's ranges are a configuration of their own (signoff/crossings.toml), which `make signoff` runs beside signoff/quedal.toml with four job slots of its own, and prints when both have ended. `make crossings` runs it alone, and `make crossings-table` writes doc/crossings.md from its last run. Within one sign-off run the channel, noise, P1dB and loop benches share one calibration transient at each corner: the first bench to reach it runs it, the others wait for it and copy its files, and a file calibration.shared in a bench's folder names the folder that ran it. The deck and every file that it reads must match for a bench to take another's run.

Runs too long for CI are make targets whose results are recorded in doc/ or here: `make calsweep` (32-code sweeps of Magic's netlist that set k), `make forms` (the channel on both netlist forms, above) and `make model-records` (the model's ripple and delay at every code of each corner and crossing, and the trim error of 200 mismatch draws, doc/model_records.md). `python3 doc/curves.py build/signoff/quedal doc` draws the datasheet's curves from the folders of a sign-off run.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, where it must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| r1_gate_end_open | R1's gate-end via stack left out of the core's layout | LVS of signoff/core.toml |
| divider_leg_width | the rhigh part of the divider's tap leg drawn at half width, which raises k by about 40%, so the search runs far above the least-ripple code | trim_code |
| startup_kick_node | the start-up kick device drawn on nbias instead of pbias | startup |
| cal_keep_sense | the SAR keeps the trial bit on the wrong sense of dec | logic_bench |

The divider fault moves the model's figures too (the divider ratio, the searched code and the code error), and the channel bench's code error is the item that it is declared to fail. In the CI run of 58a06ac all three faults of this configuration were caught.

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
