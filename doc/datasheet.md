# QUEDAL datasheet

QUEDAL is a true-time-delay IP for one element channel of a phased-array receiver on IHP SG13G2. It delays a 0.3 to 3 GHz signal by about 110 ps with a flat group delay and a flat gain. Two first-order voltage-mode all-pass cells, each driven by an AC-coupled PMOS source follower, carry the signal. At power-up, with the input muted, a calibration loop trims the load current of both cells to each cell's all-pass condition at the process, supply and temperature present while it runs, and then releases the mute. The trim then holds the response flat at that supply and temperature.

## Block diagram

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

The channel is simulated on Magic's netlist of the drawn core as extracted, finger by finger, with every other block on its schematic with estimated wire loads, and the calibration runs on transistors with the logic in the loop out of a supply ramp. The calibration transient alone runs on the same netlist with the core's fingers merged into ng devices, which has the same operating point (README, Netlist form). Gain, ripple, delay and the least-ripple code are taken from the in pin to out, and noise is referred to the in pin with the source resistor noiseless. The mute's attenuation alone is taken from the 50 Ω source's emf to out, because the mute shunts the pin itself. Every figure in this table is from the CI run of commit 58a06ac (`.ci/run` on a clean clone). signoff labels these figures "on the schematic", because the blocks outside the core have no layout.

| Characteristic | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 117.0 | 117.4 | 118.2 | 117.2 |
| Group-delay deviation from 1 GHz, 0.3 to 3 GHz (%) | ≤ 15 | 8.8 | 13.1 | 12.1 | 4.6 |
| Group-delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 10.0 | **15.7** | 13.6 | 4.7 |
| Gain ripple, 0.3 to 3 GHz, calibrated code (dB) | ≤ 1.5 | 0.19 | 0.19 | 0.25 | 0.17 |
| Gain ripple at the power-up code 16 (dB) | printed | 0.21 | 0.76 | 1.32 | 0.69 |
| Gain at 1 GHz, calibrated code (dB) | | −2.4 | −0.7 | −1.5 | −4.7 |
| Calibrated code | | 15 | 24 | 26 | 7 |
| Calibrated code against the least-ripple code (LSB) | ≤ 2 | 0 | 1 | 1 | 1 |
| Clock cycles from reset release to done | ≤ 64 | 63 | 63 | 63 | 63 |
| Mute's attenuation while done is low, least over 0.3 to 3 GHz (dB) | ≥ 10 | 20.3 | 18.1 | 19.5 | 21.7 |
| Time from done until the delay at 1 GHz stays within 1% (µs) | | 5.84 | 7.38 | 9.32 | 4.62 |
| Input 1-dB compression at 2 GHz (dBm) | ≥ −15 | −8.2 | −8.2 | −10.8 | −8.7 |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (stretch 3) |  | 3.81 |  |  |
| Supply power, calibrated, clock running (mW) | ≤ 22 at tt | 18.4 | 20.7 | 14.0 | 16.8 |
| Phase margin of each R1 loop (deg) | ≥ 45 | 163 | 165 | 139 | 179 |
| Phase margin of each cell's servo (deg) | ≥ 45 | 71.5 | 73.2 | 60.6 | 68.6 |
| Phase margin of the replica's servo (deg) | ≥ 45 | 93.3 | 91.7 | 90.5 | 91.4 |
| Phase margin of the follower bias loop (deg) | ≥ 45 | 91.4 | 93.1 | 91.9 | 90.4 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.9 | 13.8 | 8.3 | 11.7 |

Figures in bold miss their limit; the 4 GHz row is a stretch row. The power row is judged at tt only. The greatest supply power over the sign-off corners and the crossings of the specification's ranges is 24.4 mW, at tt at 1.32 V and 85 °C, where the search ends at code 12 (power_mw of the channel bench in the CI run of commit 58a06ac, extracted core). An integrator should budget that figure. The mute is a 240/0.13 µm NMOS that shunts the in pin to vss while done is low; the followers' gates stay on their servos meanwhile. The settling time is taken on the logic's real sequence: from the state that the calibration leaves at done, with the final code and the mute released, on the core's merged form and against that form's final delay. The cells' servos run through the search, and the code's swings leave them off their final state at done, so the delay at 1 GHz is within 1% of its final value 9.3 µs after done at the latest (slow_cold); a system should wait that long after done before it relies on the delay.

Over 20 fixed-seed mismatch samples at tt in the same run, the model bench's code error is 0 to 2 LSB at 18 samples, 3 LSB at one and 14 LSB at one, whose stepped operating points found a second state at four codes (README, Results; doc/failures.md); trim_mismatch is open. The comparator cell (preamplifier and StrongARM) has an input offset sigma of 1.50 mV at its own inputs, against a limit of 2 mV. A phase margin of 180° means that the loop gain never reaches unity. The loop bench opens R1 in the cells' schematic, because the drawn core joins R1 to the gate inside it, opens each servo between its output and the node it drives, and opens the follower bias loop between its amplifier's output and vbpf. The noise figure is taken from .noise at the calibrated code, because ngspice has no periodic noise analysis, so it leaves out any noise that the clock folds in. The compression tone runs on the merged form of the core's netlist, which carries ng as the schematic does.

![gain and group delay](response.png)

Gain from the pin to the output and group delay at the calibrated code of each corner. The shaded band is 0.3 to 3 GHz. This curve, the next and the model curve further down are generated by `python3 doc/curves.py build/signoff/quedal doc` on the folders of the CI run of commit 58a06ac (extracted core).

![ripple against code](ripple.png)

Gain ripple over 0.3 to 3 GHz at each of the 32 codes, from the same runs. The circles mark the code that the calibration picked, and the dashed line is the 1.5 dB limit.

## Channel model

quedal/model.py holds the cells' closed form above and a nodal model of the whole cascade. The nodal model adds, to each cell, M1's gate-source, gate-drain and drain-source capacitance, its output and body conductance, the inductor's loss and capacitance, the load's output conductance, and the follower with its own gain, output conductance, gate capacitance and coupling capacitor. It also carries the loads' gate line (vbp), which both drains reach through the loads' gate-drain capacitance, and which the DAC's diode and decoupling capacitor hold. The model bench takes every one of these parameters from the operating point of the same netlist that the channel benches simulate, extracted core included, at the least-ripple code of the corner. It then compares the model with an .ac of that netlist at the same code. Capacitance between two signal nodes that the model does not join (under 1 fF in all) is put to ground at both ends.

| Figure | Source | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Least-ripple code | netlist | 15 | 25 | 27 | 8 |
| Group delay at 2 GHz (ps) | netlist | 118.4 | 118.8 | 120.4 | 116.4 |
| Group delay at 2 GHz (ps) | model | 121.3 | 123.7 | 124.3 | 118.7 |
| Model error at 2 GHz (%), limit 5 | model | 2.5 | 4.1 | 3.3 | 2.0 |
| Group delay at 1 GHz (ps) | netlist | 113.1 | 111.1 | 112.5 | 112.6 |
| Group delay at 1 GHz (ps) | model | 114.5 | 113.5 | 114.3 | 113.7 |
| Delay deviation, 0.3 to 3 GHz (%) | netlist | 9.3 | 14.7 | 14.1 | 6.3 |
| Delay deviation, 0.3 to 3 GHz (%) | model | 12.4 | 19.0 | 17.9 | 9.0 |
| Gain ripple, 0.3 to 3 GHz (dB) | netlist | 0.17 | 0.21 | 0.21 | 0.12 |
| Gain ripple, 0.3 to 3 GHz (dB) | model | 0.30 | 0.48 | 0.43 | 0.29 |
| Input-referred noise at 2 GHz (nV/rtHz) | netlist (.noise) | 3.82 | 3.62 | 3.18 | 3.76 |
| Input-referred noise at 2 GHz (nV/rtHz) | model | 3.65 | 3.49 | 3.07 | 3.60 |
| Group delay at 2 GHz, bare closed form (ps) | model | 58.2 | 58.2 | 56.3 | 57.8 |
| gm1 (mS) | operating point | 43.9 | 52.5 | 47.8 | 41.6 |
| Follower output resistance Ro (Ω) | operating point | 37.1 | 38.8 | 42.5 | 35.1 |
| Cell 1 drain capacitance to ground (fF) | operating point and extraction | 190 | 207 | 199 | 176 |

Every figure of this table is from the model bench in the CI run of commit 58a06ac, on Magic's netlist as extracted, where each transistor's conductances and noise are summed over its fingers. Its netlist figures come from an .ac at the least-ripple code of the bench's own 55-point sweep, so they can differ slightly from the channel bench's figures at the calibrated code above. The bare closed form, with only gm1, R1, Ro, the drain capacitance and L, gives about half the delay, because M1's gate-source capacitance and the gate node's capacitance carry most of it. The model's noise reads 3 to 5% below .noise on this netlist. The noise at slow in this table (3.62 nV/rtHz) is at the least-ripple code 25, and the noise row's 3.81 nV/rtHz at the calibrated code 24.

![model against netlist](model_agreement.png)

Group delay of the netlist (solid) and of the model (dashed) at the least-ripple code. The model holds within about 5% up to 3 GHz and reads up to about 9 ps high above it (slow, read off this plot). Adding the transistors' non-reciprocal capacitances to the model did not close this gap (a scratch computation at tt, not kept).

At 2 GHz the model shares the input-referred noise power at tt as follows (model bench, CI run of 58a06ac): the two loads 31%, the two R1 resistors 21%, the two M1 devices 21%, the two followers 18%, the followers' current sources 6%, the termination 1.5%, the loads' gate line and the inductors' loss 1.1% together, and the followers' bias resistors, which the servos drive, under 0.01%.

The records that are too long for CI use the model (`make model-records`, doc/model_records.md): ripple and delay at all 32 codes at each corner and crossing, and the trim error of 200 draws from the mismatch spread of the model bench. In the records made on commit 5e901d7 from the samples of its sign-off run, the model's least-ripple code lies one code below the netlist's at every sign-off corner and at six of the crossings, two below at slow_cold with 0.9 L and seven below at fs, where the netlist's ripple is nearly flat over the low codes. Of the 200 draws, 97.0% lie within 2 LSB and the worst is 3 LSB. The draws keep the nominal least-ripple code, so they leave out the cells' own spread, which the 20 simulated samples carry.

## Calibration

| Parameter | Value |
|---|---|
| Clock | 100 MHz |
| Minimum reset (rst_n low) after vdd is valid | 0.5 µs |
| Cycles per bit | 12 (code settling 7, release 1, step 2, strobe 1, latch 1) |
| Reset release to done | 63 cycles (630 ns) |
| Power-up code | 16 |
| DAC | exponential, 6.4 to 7.8% a code (9 to 15% at code 16), about 17 to 130 µA of master current at tt (16 to 125 µA in DC sweeps of the DAC's schematic with the earlier reference, whose core current was 5% lower) |
| Replica step | 42 mV at tt (29 to 49 mV over the sign-off corners), from one vbpf unit in a 3.8 kΩ rppd ladder |
| Divider ratio k | 0.948 at tt, about 6% higher at 85 °C than at −40 °C (tap leg 50.3% rsil and 40.1% rhigh besides rppd) |
| Replica servo | tracks through reset and the first bit's code settling, holds from its tick 6 to done |
| Offset-stored gain ahead of the comparator | three stages, 45 dB |

The power-up sequence is:

1. vdd rises. The constant-gm reference starts on its own, and the input stays muted while done is low: a switch shunts the in pin to vss, which lowers the gain from the source to out by at least 18.1 dB over 0.3 to 3 GHz at every sign-off corner.
2. rst_n is held low for at least 0.5 µs after vdd is valid, which is twice the slowest bias settling (vbr, 257 ns at slow_cold, measured before the vbr sink pair was shortened on af0aee6, which speeds its loop). The code is 16 while rst_n is low.
3. rst_n is released, and after two clock cycles of reset synchronisation the SAR search tries one bit every 12 cycles from the top bit. In each trial zero holds the comparator inputs while the code settles and the offsets are stored, step raises the replica's gate by the ladder's step, strobe fires the comparator, and the bit is kept when the replica's gain is still below k. The replica's servo tracks until tick 6 of the first bit, one cycle before zero falls, and then holds vbr's correction to the end of the search. The cells' servos run all the time.
4. After 63 cycles done rises and the mute is released. The code then holds until the next reset. The code suits the supply and temperature at which calibration ran. After either moves, pulse rst_n to calibrate again. The delay at 1 GHz settles within 1% of its final value 9.3 µs after done at the latest (slow_cold; the table above).

The calibration logic is checked by a self-checking testbench in Icarus Verilog over every threshold code, a comparator stuck in either sense, a reset in each cycle of a search and a clock that runs on after done, and by a reset test that fails on any unknown output (`make logic-bench`). The testbench also checks the hold output, which rises at tick 6 of the first bit and stays high to done. Both report no failure in the sign-off run of 5e901d7 (logic.failures and logic.reset_unknowns are 0). The logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (`make flow`, doc/flow.md): 100 cells (1862 µm²), worst setup slack 6.86 ns at the slow corner and worst hold slack 0.13 ns at the fast corner, with a 5% derate, and no routing violation.

## Layout

The followers, cells, servos, replica and DAC form one drawn core of 43,234 µm² (`make layout`). In `signoff run signoff/core.toml` on commit 212986e it has no DRC error, matches its schematic in LVS, and its extracted netlist gives 107.2 ps (tt), 116.4 ps (slow) and 102.2 ps (fast) of group delay at 1 GHz at code 16 with bench bias and 0.47 nH inductors (limit 50 ps). The inductors, the termination, the reference, the calibration network, the comparator and the logic are not drawn.

![core layout](core_layout.png)

## Open items

| Item | Status |
|---|---|
| quedal:spec:trim_mismatch | two of 20 samples outside 2 LSB (5 at 0, 9 at 1, 4 at 2, one at 3 and one at 14), in the CI run of 58a06ac: in sample 5 the model bench's stepped operating points at codes 1, 3, 15 and 18 found a second state with rstep and the tap near 1 V instead of 0.1 V, which the channel bench's calibration transients have not shown, and its search ended at code 1 (doc/failures.md); the old LSB met the row on 5e901d7 with a spread of 1.08 LSB (doc/attempts/trim_mismatch.md) |
| stretch-noise_3nv | 3.81 nV/rtHz at slow against 3 (extracted core, CI run of 58a06ac); the loads, R1, M1 and the followers share the noise about equally, so 3 nV/rtHz needs about 1.6 times the conductance of every stage and so 1.6 times the power, beyond the 22 mW row |
| stretch-gd_flat_4g | 15.7% at slow against 15, 13.6% at slow_cold, 10.0% at tt and 4.7% at fast (extracted core, CI run of 58a06ac); the delay rises most between 3 and 4 GHz at the slow corners' high codes (doc/attempts/gd_flat_4g.md) |
| crossings:spec:stability | the loop bench stops at fs, because the replica servo's loop gain there is 0.05 at DC and never crosses unity, so no loop figure at fs is printed (signoff sim signoff/crossings.toml loop --corner fs on commit 561b978; the cells' servos read 20 and the follower bias loop 19 at DC in the same run). It came with the short vbr sink pair of af0aee6: on e07e427, with the long pair, the replica servo at fs had 84 deg. An operating point shows why: with the short pair the vbr sink loop no longer holds vbr at vbr_ref (41 against 81 mV at fs, 96 against 137 mV at tt, on 87f4fbf), and the replica servo's held node sits at the end of its range at fs; no fix is in (doc/failures.md) |
| crossings:spec:stability_servo | the same stop of the loop bench at fs |
| crossings:spec:stability_replica_servo | the same stop of the loop bench at fs |
| crossings:spec:stability_bias | the same stop of the loop bench at fs |
| budget-replica_hold_step | the replica's step gain at the strobe after the real hold differs from the gain with an ideal hold by 0.062 LSB at tt, 0.090 at slow, 0.105 at slow_cold and 0.022 at fast (loop bench, CI run of 58a06ac), against 0.1; vbr still moves while the step settles with the servo held, and neither a wider nor a narrower hold switch helped (doc/failures.md) |
| budget-servo_offset | the servos' group gives 0.52 LSB of trim sigma at tt and 0.59 at slow_cold against 0.1 (mismatch budget, 5 seeds a group, commit 1ee157d); the figure bounds the share from above, because the least-ripple code of a sample jumps across a flat minimum, and the servos' share alone was not separated |
| budget-servo_wiring_delay | the layout adds 0.1 to 4.8 fF on g1, g2, d1 and out (under the 10 fF aim); its effect on the delay at 0.3 GHz was not measured on its own. The servos' loops move the delay near 0.3 GHz and the noise at 2 GHz by under 0.03% (schematic, servo outputs free against forced, tt and slow) |

signoff/pending lists the open items, and only a sign-off run that ends in SIGNOFF PASS signs the IP off.
