# QUEDAL

QUEDAL is a wideband true-time-delay IP for the element channels of a phased-array receiver on IHP SG13G2. Two first-order voltage-mode all-pass cells give about 110 ps of group delay that stays flat from 0.3 to 3 GHz. At power-up a calibration loop trims the load current of both cells, so the response stays flat over process, supply (1.08 to 1.32 V) and temperature (−40 to 85 °C), and then releases the mute.

Each cell is a common-source sg13_lv_nmos device with an rppd feedback resistor R1 from drain to gate, a PMOS current-source load, and a lumped 0.47 nH source inductor that stays outside the drawn core. An AC-coupled PMOS source follower drives each gate. A constant-gm reference biases the followers, and a 5-bit current-steering DAC sets the load current. A DC replica of one follower and cell at 1/4 of the current is stepped by 45 mV. Three AC-coupled gain stages with stored offsets (45 dB) and a StrongARM comparator compare the replica's gain against a kit-resistor divider, whose tap leg is 11% rsil so that its ratio k follows the replica's temperature slope, and a SAR search in SystemVerilog picks the code. The followers, cells, replica and DAC form one drawn core, and the channel is signed off on Magic's netlist of it as extracted, finger by finger.

```
             frontend                  core (drawn)                                  100 fF
 in ──┬──[mute]──┬─ Cc ─ FOL1 ─┬─ R1 ─┬─ d1 ─ Cc ─ FOL2 ─┬─ R1 ─┬── out ───||──
      R_term     vb            g1      M1                 g2      M2
      │                                 │ src1 ── L1 (off core)    │ src2 ── L2 (off core)
     vss                        load(vbp)                  load(vbp)
 reference ── ibias, vbpf ──> trimdac ── vbp ──> loads of cell 1, cell 2, replica
     vb, vbr <── ivb, ivbr (copies of the DAC current, 1/10 of a cell)
 calnet: 12 uA ladder ── rstep ──> replica ── d_r ─ Cs ─┐
         divider tap (k) ──────────────────────── Cs ─┴─ 3 stored gain stages ── comparator ── dec ──> quedal_cal ── code[4:0]
```

The datasheet, doc/datasheet.md, gives the pins, operating conditions, electrical characteristics, calibration sequence and the model's agreement with the transistors, with the main curves.

## Results

The channel is simulated on Magic's netlist of the drawn core as extracted, with every other block on its schematic. The calibration runs on transistors with the logic in the loop at each corner, out of a supply ramp. Every figure below is from the whole sign-off run of CI (`.ci/run` on a clean clone of commit cd3bf62 with Debian's python3 first on PATH and an empty HOME, 2026-12-24). signoff labels these figures "on the schematic", because the blocks outside the core have no layout.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 109.9 | 109.1 | 110.3 | 110.5 |
| Delay deviation, 0.3 to 3 GHz (%) | ≤ 15 | 7.2 | 11.1 | 10.3 | 3.4 |
| Delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 7.8 | 12.9 | 11.1 | 3.4 |
| Ripple, calibrated code (dB) | ≤ 1.5 | 0.14 | 0.18 | 0.18 | 0.14 |
| Ripple at the power-up code 16 (dB) | printed | 0.39 | 0.18 | 0.45 | 0.51 |
| Calibrated / least-ripple code | | 10 / 10 | 18 / 17 | 23 / 23 | 6 / 7 |
| Code error (LSB) | ≤ 2 | 0 | 1 | 0 | 1 |
| Calibration cycles | ≤ 64 | 63 | 63 | 63 | 63 |
| Input P1dB at 2 GHz (dBm) | ≥ −15 | −8.1 | −8.1 | −10.7 | −8.6 |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (slow only) | | 3.81 | | |
| Supply power (mW) | ≤ 22 (tt only) | 18.9 | 19.6 | 13.3 | 18.6 |
| Phase margin of the R1 loops (deg) | ≥ 45 | 180 | 180 | 149 | 180 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.1 | 12.2 | 7.4 | 11.7 |
| Model group-delay error at 2 GHz (%) | ≤ 5 | 1.8 | 2.4 | 1.9 | 1.4 |

A phase margin of 180° means that the loop gain never reaches unity. The loop bench opens R1 in the cells' schematic, because the drawn core joins R1 to the gate inside. The power row is judged at tt only, and the other corners are printed. Over 20 mismatch samples at tt the comparator cell's offset at its own inputs has a sigma of 1.50 mV (limit 2 mV), and the residual of the offset-stored chain, which the model's search uses, has a sigma of 28 µV. The code error over the same samples is 0 to 6 LSB with 5 samples outside 2 LSB, which misses trim_mismatch (doc/attempts/trim_mismatch.md). The 3 nV/rtHz noise row is a stretch row and is missed, while the 4 GHz delay row, also a stretch row, is met at every corner. The model row compares the channel model's group delay at 2 GHz with an .ac of the same netlist at the least-ripple code. The calibration logic's testbench and reset test report no failure, and its OpenROAD flow closes with 6.89 ns of setup slack at the slow corner, 0.13 ns of hold slack at the fast corner and no routing violation. The three planted faults of this configuration are caught. The core alone, in `signoff run signoff/core.toml` of the same CI run, passes DRC and LVS. The open rows are listed in signoff/pending. The whole CI run took 1789 s on 8 cores, of which the sign-off rows took 1106 s and the planted faults 456 s.

The crossings of the specification's ranges (doc/crossings.md, `make crossings` on commit 58e73f9) all calibrate within 63 cycles with at most 0.41 dB of ripple and 12.1% of delay deviation, but four of them miss trim_code (fs, slow_bcs, fast_hot and slow_cold with 0.9 L). The greatest supply power over the corners and crossings is 31.3 mW, at slow_bcs with code 31.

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
| DAC | 8 + 3·code units of 1.0 µA at tt |
| Divider ratio k | 0.994 at tt, rising about 320 ppm/K |

k is taken from `make calsweep` (32-code sweeps of Magic's netlist, commit 70bf486). The replica's gain at the least-ripple code is 0.991 at tt (code 10), 1.009 at slow (17), 0.970 at slow_cold (23) and 0.985 at fast (7), and one code moves it by 0.010 (slow and slow_cold) to 0.035 (fast). It rises with temperature on the slow corners, while one code there moves it by only a quarter of that rise, so no fixed ratio serves both. 11% of the divider's tap leg is rsil (3100 ppm/K against rppd's 170 ppm/K), and the model bench of the CI run of cd3bf62 reads k as 0.994 (tt), 1.015 (slow), 0.976 (slow_cold) and 0.970 (fast). Near the least-ripple codes one code moves the comparator input by 0.29 mV (slow_cold) to 1.44 mV (fast) in the same run.

### Mismatch budget

The code error over 20 mismatch samples at tt is judged by the model bench on transistors. Each device group's share below comes from `python3 -m sizing.mismatch_budget --seeds 10`, which turns mismatch on for one group at a time (10 samples a group, the core on its schematic without wire loads). It ran on an earlier design (L = 0.4 nH, k = 1.085, 120-finger followers, a fixed divider) and was not run again on this one. The noise terms are estimates from kT/C and the first stage's thermal noise, because ngspice's transient carries no noise.

| Source | Trim sigma (LSB) |
|---|---|
| vb stack and its DAC copy | 0.99 |
| Replica with its vbr stack | 0.63 |
| Cells and followers | 0.42 |
| DAC | 0.29 |
| Divider k | 0.06 |
| Offset-stored gain and comparator (33 µV sigma) | 0.03 |
| kT/C on Cs (2 pF, 63 µV rms), estimate | 0.03 |
| All noise in one decision (104 µV rms), estimate | 0.05 |

The total is about 1.3 LSB of sigma against the 0.3 LSB that the accuracy budget allows. On the current design the worst of 20 samples is 6 LSB (CI run of cd3bf62), so trim_mismatch is not met (doc/attempts/trim_mismatch.md). Each cell's gate sits at a stack's vb + Vsg while its load forces the drain current, so a stack offset splits the load current between M1 and R1, and the replica on its own stack cannot see it. A DC servo in each cell is the planned fix.

## Core layout

layout/core.py draws the core as one top cell from the kit's PCells, with FOL1, cell 1, FOL2 and cell 2 in one row, the coupling capacitors above their followers, the replica beside cell 2 and the DAC's unit sources in a common-centroid array with dummy columns. `make layout` writes build/gds/core.gds, and `make layout-png` the picture below. `signoff run signoff/core.toml` checks it with KLayout's DRC and netgen's LVS, extracts its capacitance with Magic, and holds one row on the core alone: the group delay at 1 GHz at code 16 with bench bias must be at least the specification's 50 ps. In the CI run of cd3bf62 it is 102.8 ps (tt), 107.8 ps (slow) and 101.2 ps (fast) on the extracted core with 0.47 nH inductors, with zero DRC errors, an LVS match and the planted layout fault caught. The core's area is 30,688 µm².

![core layout](doc/core_layout.png)

The wiring on the signal nodes, summed from the capacitors of `signoff extract signoff/core.toml core`:

| Node | Extracted wiring (fF) | Schematic estimate before drawing (fF) |
|---|---|---|
| g1, g2 | 159 | 100 |
| d1 | 104 | 120 |
| out | 80 | 60 |

`python3 -m layout.rules build/gds/core.gds` measures two of the kit's rules on the drawn core: every N+ area outside an n-well within 20 µm of a contacted substrate tie (LU.b), and the space beside wide metal (0.22 µm on Metal1 wider than 0.3 µm, 0.24 µm on Metal2 to Metal5 wider than 0.39 µm, over a run above 1 µm; 0.6 µm where width and run pass 10 µm; 5 µm on TopMetal2 wider than 5 µm over a run above 50 µm). It finds no violation on the core. Its tests run it on small layouts that tests/cases/make_rule_cases.py writes, each with a known number of violations.

## Set-up

The machine image provides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff` is a tool the project needs, and only a run that ends in SIGNOFF PASS is signed off. The layout script runs in `$PYTHON_EXE`, which carries KLayout's Python module, and needs gdstk (layout/requirements.txt). Every package that the project imports is served by the package registries. `.ci/run` installs them into two virtual environments under build/, because a distribution's own python3 refuses pip (PEP 668): build/venv for requirements.txt, which it puts first on PATH for the benches, and build/venv-layout on `$PYTHON_EXE`, which sees its KLayout module and adds gdstk.

Run the channel at the typical corner:

    make channel CORNER=tt

Run the tests (build and draw, pytest, the layout rules, then the whole sign-off run of both configurations, as CI does):

    make ci

Runs too long for CI are make targets whose results are recorded in doc/ or here: `make calsweep` (32-code sweeps of Magic's netlist that set k), `make crossings` (each block's shortest bench at the crossings, doc/crossings.md), `make forms` (the channel on both netlist forms, above) and `make model-records` (the model's ripple and delay at every code of each corner and crossing, and the trim error of 200 mismatch draws, doc/model_records.md). `python3 doc/curves.py build/signoff/quedal doc` draws the datasheet's curves from the folders of a sign-off run.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the project, where it must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| r1_gate_end_open | R1's gate-end via stack left out of the core's layout | LVS of signoff/core.toml |
| divider_leg_width | the divider's tap leg drawn at half width, which nearly doubles k, so the search runs to code 31 at every corner (8 to 24 LSB from the least-ripple code in the CI run of cd3bf62) | trim_code |
| startup_kick_node | the start-up kick device drawn on nbias instead of pbias | startup |
| cal_keep_sense | the SAR keeps the trial bit on the wrong sense of dec | logic_bench |

The divider fault moves the model's figures (the divider ratio, the searched code and the code error). The row that judges those figures over mismatch, trim_mismatch, is still open, so the channel bench's code error is the item that the fault turns from passing to failing.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; core.sp, channel.sp and quedal.sp are the levels above the leaves |
| rtl/quedal_cal.sv | SAR calibration logic |
| benches/ | the command benches channel, noise, p1db, loop and model, and the start-up and core decks |
| quedal/ | measurement code (`measure.py`), the bench decks (`bench.py`), the channel model and its trim error (`model.py`), and the model's parameters from a netlist's operating point (`netlist.py`, `parameters.py`) |
| layout/ | the core's layout script, the finger merge of its extracted netlist and the rule measures |
| sizing/ | gm/ID tables, the design-point estimate, the calibration sweeps that set k, the mismatch budget, the crossings, the comparison of the two netlist forms and the model records |
| flow/ | the OpenROAD flow of the calibration logic, its constraints and the reader of its reports |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | the datasheet and its curves (`curves.py`), review findings, design failures, attempts, crossings, model records, the flow and the layout picture |
| tests/ | tests of the measurement, model, finger merge, rule and flow-report code; tests/cases holds the generator of the rule test layouts, tests/faults the planted faults, tests/logic the self-checking bench and reset test of the calibration logic (`make logic-bench`) |
