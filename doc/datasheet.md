# QUEDAL datasheet

QUEDAL is a true-time-delay IP for one element channel of a phased-array receiver on IHP SG13G2. It delays a 0.3 to 3 GHz signal by about 110 ps with a flat group delay and a flat gain. Two first-order voltage-mode all-pass cells, each driven by an AC-coupled PMOS source follower, carry the signal. A calibration loop trims the load current of both cells at power-up, so that each cell stays at its all-pass condition over process, supply and temperature, and then releases the input mute.

## Block diagram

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

Each cell's transfer function, driven from the follower's output resistance Ro, is

    H(s) = -(a1 - s τL) / (a2 + s (τL + τC) + s² τL τC)

with a1 = gm1·R1 − 1, a2 = 1 + gm1·Ro, τL = L·gm1 and τC = Cd·(R1 + Ro). The gain is flat where a1 = a2, and the DAC sets gm1 through the load current until the replica's gain equals the divider ratio k. Each cell's DC servo holds its drain at its gate, so R1 carries no DC current and M1 takes exactly its load's current. Its loop crosses unity near 0.15 MHz, far below the band, and leaves the response unchanged within 0.03% (README, Servos).

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | RF input, terminated in 50 Ω on chip |
| out | output | delayed output, for a load of up to 100 fF |
| src1, src2 | analog | source of cell 1 and cell 2, each to an off-core 0.47 nH inductor to vss |
| clk | input | calibration clock, 100 MHz |
| rst_n | input | active-low reset; calibration starts when it is released |
| done | output | high when calibration has ended and the mute is released |
| code4 to code0 | output | trim code, for observation |
| vdd, vss | supply | 1.2 V supply and ground |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| Supply vdd (V) | 1.08 | 1.20 | 1.32 |
| Temperature (°C) | −40 | 27 | 85 |
| Clock frequency (MHz) | | 100 | |
| Source impedance (Ω) | | 50 | |
| Load capacitance at out (fF) | | | 100 |
| Source inductors L1, L2 (nH), Q of 10 at 2 GHz | | 0.47 | |

The sign-off corners are tt (typical, 1.2 V, 27 °C), slow (ss, 1.08 V, 85 °C, worst-case passives), slow_cold (ss, 1.08 V, −40 °C, worst-case passives) and fast (ff, 1.32 V, −40 °C, best-case passives).

## Electrical characteristics

The channel is simulated on Magic's netlist of the drawn core as extracted, finger by finger, with every other block on its schematic with estimated wire loads, and the calibration runs on transistors with the logic in the loop out of a supply ramp. The calibration transient alone runs on the same netlist with the core's fingers merged into ng devices, which has the same operating point (README, Netlist form). Every figure in this table is from `signoff run signoff/quedal.toml` on commit 5e901d7. signoff labels these figures "on the schematic", because the blocks outside the core have no layout.

| Characteristic | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 115.7 | 117.7 | 117.1 | 113.7 |
| Group-delay deviation from 1 GHz, 0.3 to 3 GHz (%) | ≤ 15 | 10.6 | 12.9 | 13.3 | 8.5 |
| Group-delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 12.4 | **15.3** | **15.1** | 9.5 |
| Gain ripple, 0.3 to 3 GHz, calibrated code (dB) | ≤ 1.5 | 0.15 | 0.20 | 0.20 | 0.14 |
| Gain ripple at the power-up code 16 (dB) | printed | 0.19 | 0.91 | 1.47 | 0.43 |
| Gain at 1 GHz, calibrated code (dB) | | −1.1 | −0.8 | −1.4 | −1.4 |
| Calibrated code | | 17 | 25 | 28 | 12 |
| Calibrated code against the least-ripple code (LSB) | ≤ 2 | 0 | 1 | 0 | 0 |
| Clock cycles from reset release to done | ≤ 64 | 63 | 63 | 63 | 63 |
| Time from done until the delay at 1 GHz is within 1% (µs) | | 0 | 2.90 | 4.62 | 1.14 |
| Input 1-dB compression at 2 GHz (dBm) | ≥ −15 | −8.2 † | −8.3 ‡ | −10.8 ‡ | −8.4 ‡ |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (stretch 3) | | 3.87 | | |
| Supply power, calibrated, clock running (mW) | ≤ 22 at tt | 20.5 | 20.7 | 14.6 | 21.5 |
| Phase margin of each R1 loop (deg) | ≥ 45 | 154 ‡ | 166 ‡ | 137 | 167 |
| Phase margin of each cell's servo (deg) | ≥ 45 | 70.2 ‡ | 74.9 ‡ | 61.5 | 64.9 |
| Phase margin of the replica's servo (deg) | ≥ 45 | 82.1 ‡ | 87.1 ‡ | 90.3 | 87.7 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.1 ‡ | 12.2 ‡ | 7.4 ‡ | 11.7 ‡ |

Unmarked figures are from `signoff sim signoff/quedal.toml BENCH --corner X`, one bench at one corner, on the netlists of commit af0aee6, with the delay select's devices on cell 2's drain in the two-cell mode and the exponential DAC; those marked ‡ are from the same runs on commit 32c0722 (its vbr sink loop was the long pair on a 32 µA amplifier), and those marked † from `signoff run signoff/quedal.toml -j 4` on commit a8ffab3, before the reference's and the calibration network's settling changes. Figures in bold miss their limit; the 4 GHz row is a stretch row. The power row is judged at tt only. The greatest supply power over the sign-off corners and the crossings of the specification's ranges is 30.3 mW, at slow_bcs (ss, best-case passives, 1.08 V, 85 °C), where the search ends at code 31 (power_mw of the channel bench in the CI run of commit e07e427, extracted core). An integrator should budget that figure. The delay is within 1% of its final value 4.62 µs after done at the latest (slow_cold), while the cells' servos follow the code's step from 16, so a system should wait that long before it relies on the delay.

Over 20 fixed-seed mismatch samples at tt, the code error is 0 to 3 LSB (`signoff sim signoff/quedal.toml model --corner tt` on 32c0722), with one sample outside the 2 LSB limit (README, Mismatch budget). The comparator cell (preamplifier and StrongARM) has an input offset sigma of 1.50 mV at its own inputs, against a limit of 2 mV, and the offset-stored chain ahead of it leaves a residual of 21 µV sigma (a8ffab3). A phase margin of 180° means that the loop gain never reaches unity. The loop bench opens R1 in the cells' schematic, because the drawn core joins R1 to the gate inside it, and opens each servo between its output and the node it drives. The noise figure is taken from .noise at the calibrated code, because ngspice has no periodic noise analysis, so it leaves out any noise that the clock folds in. The compression tone runs on the merged form of the core's netlist, which carries ng as the schematic does.

![gain and group delay](response.png)

Gain from the pin to the output and group delay at the calibrated code of each corner. The shaded band is 0.3 to 3 GHz. This curve and the next are generated by `python3 doc/curves.py RUN doc`, where RUN held the run folders of `signoff sim signoff/quedal.toml channel --corner X` at the four corners on the netlists of commit af0aee6 (extracted core) and the model bench's folders of the sign-off run of a8ffab3; the model curve further down is from the sign-off run of commit 5e901d7, where the script was run on build/signoff/quedal.

![ripple against code](ripple.png)

Gain ripple over 0.3 to 3 GHz at each of the 32 codes, from the same runs. The circles mark the code that the calibration picked, and the dashed line is the 1.5 dB limit.

## Channel model

quedal/model.py holds the cells' closed form above and a nodal model of the whole cascade. The nodal model adds, to each cell, M1's gate-source, gate-drain and drain-source capacitance, its output and body conductance, the inductor's loss and capacitance, the load's output conductance, and the follower with its own gain, output conductance, gate capacitance and coupling capacitor. It also carries the loads' gate line (vbp), which both drains reach through the loads' gate-drain capacitance, and which the DAC's diode and decoupling capacitor hold. The model bench takes every one of these parameters from the operating point of the same netlist that the channel benches simulate, extracted core included, at the least-ripple code of the corner. It then compares the model with an .ac of that netlist at the same code. Capacitance between two signal nodes that the model does not join (under 1 fF in all) is put to ground at both ends.

| Figure | Source | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Least-ripple code | netlist | 9 | 16 | 22 | 6 |
| Group delay at 2 GHz (ps) | netlist | 116.6 | 118.5 | 119.3 | 114.2 |
| Group delay at 2 GHz (ps) | model | 118.8 | 121.4 | 121.6 | 116.0 |
| Model error at 2 GHz (%), limit 5 | model | 1.9 | 2.5 | 1.9 | 1.5 |
| Group delay at 1 GHz (ps) | netlist | 112.1 | 112.0 | 112.6 | 111.1 |
| Group delay at 1 GHz (ps) | model | 113.5 | 113.9 | 113.8 | 112.2 |
| Delay deviation, 0.3 to 3 GHz (%) | netlist | 7.7 | 11.7 | 11.5 | 5.1 |
| Delay deviation, 0.3 to 3 GHz (%) | model | 9.4 | 13.6 | 13.4 | 6.7 |
| Gain ripple, 0.3 to 3 GHz (dB) | netlist | 0.15 | 0.16 | 0.18 | 0.11 |
| Gain ripple, 0.3 to 3 GHz (dB) | model | 0.18 | 0.24 | 0.24 | 0.18 |
| Input-referred noise at 2 GHz (nV/rtHz) | netlist (.noise) | 3.88 | 4.00 | 3.47 | 3.52 |
| Input-referred noise at 2 GHz (nV/rtHz) | model | 3.72 | 3.84 | 3.34 | 3.38 |
| Group delay at 2 GHz, bare closed form (ps) | model | 55.1 | 55.0 | 52.9 | 55.1 |
| gm1 (mS) | operating point | 41.9 | 45.0 | 42.9 | 41.8 |
| Follower output resistance Ro (Ω) | operating point | 35.3 | 39.0 | 42.7 | 31.5 |
| Cell 1 drain capacitance to ground (fF) | operating point and extraction | 190 | 206 | 199 | 176 |

Every figure of this table is from the model bench in the same sign-off run of commit 5e901d7, on Magic's netlist as extracted, where each transistor's conductances and noise are summed over its fingers. Its netlist figures come from an .ac at the least-ripple code of the bench's own 55-point sweep, so they can differ slightly from the channel bench's figures at the calibrated code above. The bare closed form, with only gm1, R1, Ro, the drain capacitance and L, gives about half the delay, because M1's gate-source capacitance and the gate node's capacitance carry most of it. The model's noise reads 4% below .noise on this netlist. The noise at slow in this table (4.00 nV/rtHz) is at the least-ripple code 16, and the noise row's 3.86 nV/rtHz at the calibrated code 18.

![model against netlist](model_agreement.png)

Group delay of the netlist (solid) and of the model (dashed) at the least-ripple code. The model holds within 4% up to 3 GHz and reads up to 5 ps high above it. Adding the transistors' non-reciprocal capacitances to the model did not close this gap (a scratch computation at tt, not kept).

At 2 GHz the model shares the input-referred noise power at tt as follows: the two loads 32%, the two M1 devices 21%, the two R1 resistors 21%, the two followers 17%, the followers' current sources 6%, the termination 1.5%, the loads' gate line and the inductors' loss 1.4% together, and the followers' bias resistors, which the servos drive, under 0.01%.

The records that are too long for CI use the model (`make model-records`, doc/model_records.md): ripple and delay at all 32 codes at each corner and crossing, and the trim error of 200 draws from the mismatch spread of the model bench. In the records made on commit 5e901d7 from the samples of its sign-off run, the model's least-ripple code lies one code below the netlist's at every sign-off corner and at six of the crossings, two below at slow_cold with 0.9 L and seven below at fs, where the netlist's ripple is nearly flat over the low codes. Of the 200 draws, 97.0% lie within 2 LSB and the worst is 3 LSB. The draws keep the nominal least-ripple code, so they leave out the cells' own spread, which the 20 simulated samples carry.

## Calibration

| Parameter | Value |
|---|---|
| Clock | 100 MHz |
| Minimum reset (rst_n low) after vdd is valid | 0.5 µs |
| Cycles per bit | 12 (code settling 7, release 1, step 2, strobe 1, latch 1) |
| Reset release to done | 63 cycles (630 ns) |
| Power-up code | 16 |
| DAC | exponential, 6.4 to 7.8% a code (9 to 15% at code 16), about 16 to 125 µA of master current at tt |
| Replica step | 45 mV, from 12 µA in a 3.8 kΩ rppd ladder |
| Divider ratio k | 1.018 at 27 °C, about +150 ppm/K (tap leg 5% rsil) |
| Replica servo | tracks through reset and the first bit's code settling, holds from its tick 6 to done |
| Offset-stored gain ahead of the comparator | three stages, 45 dB |

The power-up sequence is:

1. vdd rises. The constant-gm reference starts on its own, and the input stays muted while done is low.
2. rst_n is held low for at least 0.5 µs after vdd is valid, which is twice the slowest bias settling (vbr, 257 ns at slow_cold, measured before the vbr sink pair was shortened on af0aee6, which speeds its loop). The code is 16 while rst_n is low.
3. rst_n is released, and after two clock cycles of reset synchronisation the SAR search tries one bit every 12 cycles from the top bit. In each trial zero holds the comparator inputs while the code settles and the offsets are stored, step raises the replica's gate by 45 mV, strobe fires the comparator, and the bit is kept when the replica's gain is still below k. The replica's servo tracks until tick 6 of the first bit, one cycle before zero falls, and then holds vbr's correction to the end of the search. The cells' servos run all the time.
4. After 63 cycles done rises and the mute is released. The code then holds until the next reset, and the cells' servos settle to the new code within 4.6 µs (slow_cold; the table above).

The calibration logic is checked by a self-checking testbench in Icarus Verilog over every threshold code, a comparator stuck in either sense, a reset in each cycle of a search and a clock that runs on after done, and by a reset test that fails on any unknown output (`make logic-bench`). The testbench also checks the hold output, which rises at tick 6 of the first bit and stays high to done. Both report no failure in the sign-off run of 5e901d7 (logic.failures and logic.reset_unknowns are 0). The logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (`make flow`, doc/flow.md): 100 cells (1862 µm²), worst setup slack 6.86 ns at the slow corner and worst hold slack 0.13 ns at the fast corner, with a 5% derate, and no routing violation.

## Layout

The followers, cells, servos, replica and DAC form one drawn core of 43,234 µm² (`make layout`). In `signoff run signoff/core.toml` on commit 212986e it has no DRC error, matches its schematic in LVS, and its extracted netlist gives 107.2 ps (tt), 116.4 ps (slow) and 102.2 ps (fast) of group delay at 1 GHz at code 16 with bench bias and 0.47 nH inductors (limit 50 ps). The inductors, the termination, the reference, the calibration network, the comparator and the logic are not drawn.

![core layout](core_layout.png)

## Open items

| Item | Status |
|---|---|
| trim_mismatch | one of 20 samples at 3 LSB in the new 7% LSB (model bench at tt on 32c0722) |
| 3 nV/rtHz noise (stretch) | 3.87 nV/rtHz at slow (af0aee6); analysis in doc/attempts/noise_3nv.md |
| trim_code at two crossings | slow_bcs 11 LSB (code 31 against 20) and fast_hot 4 LSB (CI run of e07e427, extracted core; doc/crossings.md, doc/attempts/crossing_trim_code.md) |
| replica hold | the step gain after the real hold differs from an ideal hold by 0.12 LSB at slow on 32c0722, and by 0.09 at slow_cold and 0.02 at fast on af0aee6, against an aim of 0.1 (loop bench, extracted core) |

Every crossing calibrates in 63 cycles and keeps its ripple below 0.31 dB and its delay deviation below 15% (14.9% at slow_cold with 1.1 L), in the CI run of e07e427. signoff/pending lists the open items, and only a sign-off run that ends in SIGNOFF PASS signs the IP off.
