Design review findings
======================

The plan was reviewed before design work started, and a second set of cases was worked through the plan later. Each finding below is listed with the failing case, its severity, what was done, and the run that covers it. Figures are from schematic simulation; the run that made each one is named in the last column. Runs named ``signoff run`` are the whole sign-off run of ``signoff/quedal.toml`` (report in ``build/signoff/quedal/report.json``), and runs named ``calsweep`` are ``python3 -m sizing.calsweep`` (tt, slow, slow_cold, fast and the fs and sf crossings).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The code of least ripple is not the flat code, and the DC replica cannot see the drain capacitance that moves it between corners.
     - blocks trim_code, trim_mismatch
     - τC could not be held below τL: each drain carries about 0.8 pF, so τC/τL is near 9. The source inductor (0.25 nH) was chosen instead so that the peaking of the τC/τL pole pair cancels the input and drain roll-off near mid-range, and the DAC step and offset put the least-ripple codes between 8 and 23 at the corners. k is the replica gain at the least-ripple code. The case holds at slow_cold, where the least-ripple code needs a replica gain of 0.89 against 1.0 to 1.03 elsewhere. It is listed as unmet.
     - channel prints all 32 ripples and both codes at every corner (signoff run); calsweep at the crossings
   * - R2
     - vb near 0 V, so the sink under the stack has no headroom.
     - blocks function, trim_code
     - The follower runs at about 3.3 µA/µm against 25 µA/µm in M1, so vb is 0.10 to 0.20 V over the codes at tt. The sink is held by an amplifier at the drain of a matched reference device, so it needs no saturation margin. vb falls to 0.01 V at code 0 in the fs crossing, below the 0.03 V aim.
     - startup bench (signoff run); calsweep prints vb, vbr and both step levels
   * - R3
     - vb did not follow the code, so R1 carried DC current.
     - blocks trim_code at slow_cold
     - Both stacks are fed from copies of the DAC output. R1 still carries 0.1 to 0.3 mA at tt (0.7 mA at code 31 in fs), from the density mismatch between the 1/200 stack and M1.
     - calsweep prints R1's DC current and the least load margin over all codes and both step phases
   * - R4
     - Stage gains below 0.97 raised the noise.
     - blocks noise
     - Not fixed in this cut. The pin-to-output gain at 2 GHz is about −1.7 dB for the two cells.
     - noise prints each device's share and the gains (signoff run)
   * - R5
     - Noise referred to the source voltage reads twice the pin figure.
     - reading
     - The binding figure is referred to the pin with the source resistor noiseless. The source-referred figure and the noise figure are printed too.
     - noise prints noise_2g_nv, noise_2g_source_nv and noise_figure_db
   * - R6
     - The second follower loads cell 1's drain with 0.35 to 0.4 pF.
     - degrades gd_flat, ripple
     - Held. The drain capacitance is part of the response that the inductor choice balances, and the delay deviation stays under 10% at the calibrated codes.
     - channel prints gd_dev_pct and gd_dev_4g_pct at every corner (signoff run); sizing/design_point.py estimates each drain
   * - R7
     - One LSB was below four comparator sigmas.
     - degrades trim_mismatch
     - Held, and worse with the 45 mV step of C1: one LSB is 0.2 to 0.6 mV at the comparator against a 1.0 mV offset sigma (20 seeds at tt, from a scratch testbench of the comparator that is not kept in the project; the model bench that judges cmp_offset is not built yet). Offset storage is not built. The model that judges trim_mismatch is not built yet.
     - calsweep prints the replica gain per LSB
   * - R8
     - 600 fF on the source node lowers the damping of the R1 loop.
     - degrades stability
     - Every bench carries 40 fF of kit wire load on each source node; the loop bench also runs with 600 fF.
     - loop prints both cells with 40 fF and 600 fF (signoff run)
   * - R9
     - Raising M1's overdrive costs power and headroom.
     - blocks power, p1db
     - vb is raised through the follower's density. The load runs at minimum length, so its margin is set by its overdrive.
     - channel prints power at every corner; p1db runs at slow_cold (signoff run); calsweep prints the load margin
   * - C1
     - A 200 mV step cuts off the replica follower, so the loop does not measure the flat condition.
     - blocks trim_code
     - The step is 45 mV (12 µA in 3.8 kΩ), and the replica follower keeps 56 to 61% of its current over every code and corner. The preamplifier with offset storage on Cs is not built.
     - calsweep prints the share of follower current kept in the step
   * - C2
     - The follower loads cell 1's drain far beyond the τC budget, so the ripple misses.
     - blocks ripple
     - Held for the plan's budget, but the ripple is met: the two-cell ripple with real devices is below 0.13 dB at the least-ripple code at every corner and crossing. Ro stays near 0.3·R1; the balance comes from L.
     - calsweep; channel (signoff run)
   * - C3
     - Calibration can start before the bias has settled, and keep a wrong code.
     - blocks function, trim_code
     - The minimum reset time after VDD is valid is 0.5 µs, twice the slowest settling of vb and vbr (257 ns at slow_cold). Every calibration in the benches starts from a 0.2 µs supply ramp with exactly that reset time.
     - channel, noise, p1db and loop all calibrate out of a supply ramp (signoff run)
