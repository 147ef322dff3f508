# QUEDAL

QUEDAL is a wideband true-time-delay IP for the element channels of a phased-array receiver on IHP SG13G2. Two first-order voltage-mode all-pass cells give about 70 ps of group delay that stays flat from 0.3 to 3 GHz. At power-up a calibration loop trims the load current of both cells, so the response stays flat over process, supply (1.08 to 1.32 V) and temperature (−40 to 85 °C), and then releases the mute.

Each cell is a common-source sg13_lv_nmos device with an rppd feedback resistor R1 from drain to gate, a PMOS current-source load, and a lumped source inductor that stays outside the drawn core. An AC-coupled PMOS source follower drives each gate. A constant-gm reference biases the followers and a 5-bit current-steering DAC, which sets the load current. A DC replica of one cell at 1/16 current is stepped by 45 mV, and a StrongARM comparator with a preamplifier compares its gain against a kit-resistor divider. A SAR search in SystemVerilog picks the code.

```
             frontend                  core                                          100 fF
 in ──┬──[mute]──┬─ Cc ─ FOL1 ─┬─ R1 ─┬─ d1 ─ Cc ─ FOL2 ─┬─ R1 ─┬── out ───||──
      R_term     vb            g1      M1                 g2      M2
      │                                 │ src1 ── L1 (off core)    │ src2 ── L2 (off core)
     vss                        load(vbp)                  load(vbp)
 reference ── ibias, vbpf ──> trimdac ── vbp ──> loads of cell 1, cell 2, replica
     vb, vbr <── ivb, ivbr (copies of the DAC current)
 calnet: 12 uA ladder ── rstep ──> replica ── d_r ─ Cs ─┐
         divider tap (k) ──────────────────────── Cs ─┴─ comparator ── dec ──> quedal_cal ── code[4:0]
```

## Results

Every figure below is from the schematic (transistor-level netlists with estimated wire loads, no layout yet), taken from one whole `signoff run signoff/quedal.toml` of 2026-12-24. The calibration ran on transistors with the logic in the loop at each corner, out of a supply ramp.

| Row | Limit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Group delay at 1 GHz (ps) | ≥ 50 | 74.3 | 72.8 | 69.1 | 71.0 |
| Delay deviation, 0.3 to 3 GHz (%) | ≤ 15 | 5.4 | 9.0 | 14.4 | 7.1 |
| Delay deviation, 0.3 to 4 GHz (%), stretch | ≤ 15 | 5.7 | 10.2 | 16.7 | 8.2 |
| Ripple, calibrated code (dB) | ≤ 1.5 | 0.12 | 0.13 | 0.42 | 0.15 |
| Ripple at the power-up code 16 (dB) | printed | 0.26 | 0.19 | 0.47 | 0.49 |
| Calibrated code / least-ripple code | | 11 / 12 | 20 / 19 | 31 / 23 | 10 / 8 |
| Code error (LSB) | ≤ 2 | 1 | 1 | **8** | 2 |
| Calibration cycles | ≤ 64 | 63 | 63 | 63 | 63 |
| Calibration done | 1 | 1 | 1 | 1 | 1 |
| Input P1dB at 2 GHz (dBm) | ≥ −15 | −8.2 | −8.2 | −11.6 | −8.6 |
| Input-referred noise at 2 GHz (nV/rtHz) | ≤ 4 (slow only) | | 3.82 | | |
| Supply power (mW) | ≤ 22 (tt only) | 16.1 | 16.5 | 12.4 | 18.7 |
| Phase margin of the R1 loops (deg) | ≥ 45 | 160 | 152 | 128 | 149 |
| Reference current after a supply ramp (µA) | ≥ 5 | 12.1 | 12.2 | 7.4 | 11.7 |

The code error at slow_cold misses its limit and is listed in signoff/pending, with the rows whose parts are not built yet (the model, the logic bench and flow, the drawn core, the faults and the crossings). The 3 nV/rtHz noise stretch row is missed at 3.82 nV/rtHz, and the 4 GHz delay stretch row at slow_cold.

## Set-up

The machine image provides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. `signoff` is a tool the project needs, and only a run that ends in SIGNOFF PASS is signed off. Every package that the project imports is served by the package registries.

Run the channel at the typical corner:

    make channel CORNER=tt

Run the tests (build, pytest, then the whole sign-off run, as CI does):

    make ci

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; core.sp, channel.sp and quedal.sp are the levels above the leaves |
| rtl/quedal_cal.sv | SAR calibration logic |
| benches/ | the command benches channel, noise, p1db and loop, and the start-up deck |
| quedal/ | measurement code (`measure.py`) and the bench decks (`bench.py`) |
| sizing/ | gm/ID tables, the design-point estimate, and the calibration sweeps that set k |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | review findings, design failures and attempts |
| tests/ | tests of the measurement code |

## Calibration timing

| Parameter | Value |
|---|---|
| Clock | 100 MHz |
| Minimum reset (rst_n low) after VDD is valid | 0.5 µs |
| Cycles per bit | 12 (code settling 7, release 1, step 2, strobe 1, latch 1) |
| Reset release to done | 63 cycles |
| Power-up code | 16 |
