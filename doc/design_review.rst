Design review findings
======================

The plan was reviewed before design work started, a second set of cases was worked through the plan later, and the first cut was reviewed as built (D1 to D12). Each finding below is listed with the failing case, its severity, what was done, and the run that covers it. Figures of the R and C rows are from schematic simulation of the first cut unless the row says otherwise. Figures of the D rows are from the drawn core: Magic's netlist of it with its parallel fingers merged (``make extract``), with every other block on its schematic. Runs named ``signoff sim BENCH`` are single-bench runs of ``signoff sim signoff/quedal.toml BENCH --corner X`` on 2026-12-24, runs named ``calsweep`` are ``python3 -m sizing.calsweep --extracted build/extracted/core_merged.spice`` (tt, slow, slow_cold, fast, fs and sf), runs named ``budget`` are ``python3 -m sizing.mismatch_budget --seeds 10`` (schematic core, one device group at a time), and ``crossings`` is ``make crossings`` (doc/crossings.md).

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
     - τC could not be held below τL: each drain carries about 0.8 pF, so τC/τL is near 9. The source inductor (now 0.47 nH) was chosen instead so that the peaking of the τC/τL pole pair cancels the input and drain roll-off near mid-range. On Magic's netlist as extracted the least-ripple codes lie between 7 (fast) and 23 (slow_cold), and a divider whose ratio rises with temperature serves every sign-off corner (D2, D8, E3).
     - channel prints all 32 ripples and both codes at every corner (signoff sim channel); calsweep; crossings
   * - R2
     - vb near 0 V, so the sink under the stack has no headroom.
     - blocks function, trim_code
     - The follower runs at about 3.3 µA/µm against 25 µA/µm in M1, so vb is 0.10 to 0.20 V over the codes at tt. The sink is held by an amplifier at the drain of a matched reference device, so it needs no saturation margin. vb falls to 0.01 V at code 0 in the fs crossing, below the 0.03 V aim.
     - startup bench (signoff run); calsweep prints vb, vbr and both step levels
   * - R3
     - vb did not follow the code, so R1 carried DC current.
     - blocks trim_code at slow_cold
     - Both stacks are fed from copies of the DAC output, now at 1/10 of a cell. On the extracted core R1 carries −0.33 to 0.20 mA over the codes at tt and up to 0.76 mA at code 31 in fs (calsweep), from the density mismatch between the stack and M1.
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
     - Held. The drain capacitance is part of the response that the inductor choice balances, and the delay deviation stays at or under 12.4% at the calibrated codes. The channel model carries one capacitance for each drain, taken from the netlist's operating point and extraction (175 and 254 fF at tt, 162 to 269 fF over the corners), and its delay stands beside the netlist's from 0.1 to 5 GHz.
     - channel prints gd_dev_pct and gd_dev_4g_pct at every corner; model prints stage1_c_d_ff, stage2_c_d_ff and the delay of model and netlist (CI run of afbc30f, doc/model_agreement.png); sizing/design_point.py estimates each drain
   * - R7
     - One LSB was below four comparator sigmas.
     - degrades trim_mismatch
     - Fixed by offset storage (D3, D10): three stored gain stages put 45 dB ahead of the comparator, and the input offset is 33 µV sigma over 20 samples against 0.35 to 1.6 mV per LSB at the comparator input (CI run of afbc30f).
     - model prints cmp_offset_mv and the input per LSB (signoff sim model, 20 samples)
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
     - The step is 45 mV (12 µA in 3.8 kΩ), and the replica follower keeps 56 to 61% of its current over every code and corner. The offsets are stored on coupling capacitors behind Cs (D3).
     - calsweep prints the share of follower current kept in the step
   * - C2
     - The follower loads cell 1's drain far beyond the τC budget, so the ripple misses.
     - blocks ripple
     - Held for the plan's budget, but the ripple is met: the two-cell ripple with real devices is below 0.13 dB at the least-ripple code at every corner and crossing. Ro stays near 0.3·R1; the balance comes from L.
     - calsweep; channel (signoff run)
   * - C3
     - Calibration can start before the bias has settled, and keep a wrong code.
     - blocks function, trim_code
     - The minimum reset time after VDD is valid is 0.5 µs, twice the slowest settling of vb and vbr (257 ns at slow_cold in the first cut, 86 ns for vb with the 1/10 stacks). Every calibration in the benches starts from a 0.2 µs supply ramp with exactly that reset time.
     - channel, noise, p1db and loop all calibrate out of a supply ramp (signoff run)
   * - D1
     - The replica gain spread with σ = 0.033 over 20 samples, about 2.9 LSB of code error σ from the replica alone.
     - blocks trim_mismatch
     - The replica is rebuilt at 1/4 of a cell with the cells' finger width and length. Its group now gives 0.63 LSB of trim σ, the vb stack 0.99, the cells 0.42 and the DAC 0.29 (budget). The worst of 20 samples is 3 LSB, so the row stays open (doc/attempts/trim_mismatch.md, four attempts).
     - model over 20 samples (signoff sim model); budget
   * - D2
     - At slow_cold the least-ripple code needed a replica gain of 0.893 against 0.98 to 1.03 elsewhere, and the search ran to code 31.
     - blocks trim_code
     - Third attempt: replica and stacks rebuilt, L re-centred. The least-ripple gains now span 1.068 (slow_cold) to 1.098 (fast) on the extracted core, and the calibrated code is within one code of the least-ripple code at every sign-off corner (doc/attempts/trim_code.md). A follower bias held over temperature was tried and dropped, because the least-ripple gain then overshot at slow_cold.
     - signoff sim channel at every corner; calsweep
   * - D3
     - The comparator's 1.0 mV σ offset added about 2 LSB of σ.
     - blocks trim_mismatch
     - Three AC-coupled gain stages of about 7 in the calibration network store their offsets during the existing zero phase. The input offset is 33 µV σ over 20 samples (cmp_offset met).
     - model prints cmp_offset_mv (signoff sim model, 20 samples)
   * - D4
     - The extracted core would add drain and gate wiring and push the slow_cold delay deviation past 15%.
     - blocks gd_flat after extraction
     - The drawn core carries 189 fF on each gate node and 80 to 104 fF on the drains. With L = 0.4 nH and k taken again from sweeps of the extracted core, the deviation was 13.2% at slow_cold. L was then cut to 0.36 nH and k raised to 1.10, which gives 12.4% at slow_cold and at most 10.3% elsewhere.
     - signoff sim channel at every corner on the extracted core
   * - D5
     - The LSB was sized from range alone, so every error counted in many LSB.
     - degrades trim_code, trim_mismatch
     - One LSB is three units of the DAC (about 8% of the cell current at the tt code), with a fixed part of 8 units. One code away from the least-ripple code costs 0.02 to 0.06 dB of ripple, the quantisation ripple of the trim.
     - channel prints the ripple of all 32 codes (signoff sim channel)
   * - D6
     - Offset storage would push calibration past 64 cycles.
     - blocks trim_cycles
     - The offsets are stored during the existing zero phase, and calibration still takes 63 cycles at every corner.
     - channel prints cal_cycles (signoff sim channel)
   * - D7
     - A wrong code hides in the ripple row, because the ripple at code 16 is already small.
     - degrades the value of the trim
     - trim_code and trim_mismatch stay the gates of the calibration. The channel bench prints the delay deviation at both codes (gd_dev_pct and gd_dev_best_pct).
     - signoff sim channel
   * - D8
     - With k at the least-ripple gain the search truncates, and the nominal case lands a code low half the time.
     - blocks trim_code, trim_mismatch
     - The gain per LSB spans 0.012 to 0.041 over the corners near their least-ripple codes (CI run of afbc30f), so no single k sits half an LSB above the least-ripple gain at every corner. With L = 0.36 nH, k = 1.10 landed the search within one code of the least-ripple code at every sign-off corner of the merged netlist. On Magic's netlist as extracted (E3) the replica's gain at the least-ripple code rises with temperature, so 11% of the tap leg is rsil, and kratio = 0.999 lands every sign-off corner within one code (CI run of cd3bf62).
     - calsweep; model at every corner (signoff sim model)
   * - D9
     - The schematic carried wire loads on d1 and out only, with 0.6 points of margin at slow_cold.
     - blocks gd_flat after extraction
     - Metal estimates on g1, g2, d1 and out were added before drawing (100 fF on each gate, 120 fF on d1, 60 fF on out), and L was re-centred, which gave 2.6 points of margin at slow_cold on the schematic. On the merged netlist the margin was 1.8 points (13.2%) with L = 0.4 nH and 2.6 points (12.4%) with L = 0.36 nH. On Magic's netlist as extracted, with 80-finger followers and L = 0.47 nH, it is 4.7 points (10.3%) in the CI run of cd3bf62.
     - signoff sim channel at every corner
   * - D10
     - A preamplifier gain of 6 leaves the StrongARM's offset at 0.5 mV, and kT/C adds 83 to 91 µV.
     - blocks trim_mismatch
     - The stored gain is 187 at tt (45 dB). Cs is 2 pF, whose kT/C noise is 63 µV rms between the inputs. All noise in one decision is estimated at 104 µV rms, 0.05 LSB at tt and about 0.3 LSB at slow_cold (an estimate, because ngspice's transient carries no noise).
     - budget prints the noise estimate
   * - D11
     - The replica's R1 had a different head fraction from the cell's, so the ratio moved 3% over the corners.
     - blocks trim_code at fast and slow
     - The replica's R1 is two strings of eight copies of the cell's R1 unit (w = 4 µm, l = 1.3 µm).
     - calsweep at every corner and crossing
   * - D12
     - The 1/200 vb stack gave about 12 mV σ on vb, which the replica on vbr does not see.
     - degrades trim_mismatch
     - Both stacks are at 1/10 of a cell, 20 times the first cut. The vb stack is still the largest term (0.99 LSB of trim σ). Sharing one stack with the replica made it worse (1.27 LSB), and doubling both stacks did not show a gain (0.95 LSB), so both were reverted.
     - budget; model over 20 samples (signoff sim model)

The drawn core, the model, the logic and the records were then reviewed as built, with two added runs: the channel at slow_cold on Magic's netlist as extracted, finger by finger, and a deck that compares one M1 with ng = 40 against 40 separate fingers. A second reviewer then read the specification, the revised plan, the netlists, the logic, the records and the kit's mismatch cards, and worked cases on paper without simulation, which added E6 to E9. Figures of the E rows are from Magic's netlist of the drawn core as extracted, with every other block on its schematic, in the CI run of commit cd3bf62, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - E1
     - Each cell's gate sits at a stack's vb + Vsg while its load forces the drain current, so a stack offset splits the load current between M1 and R1, which the replica on its own stack cannot see. Over 20 samples the code error was 0 to 3 LSB with 6 outside, and 0 to 6 LSB with 5 outside on the design before the servos.
     - blocks trim_mismatch
     - Each cell has a DC servo (cells/servo.sp) that holds V(d) = V(g) through the follower's bias resistor, and the replica has a fast servo of its own into vbr (cells/replica_servo.sp). With them the 20 samples give code errors from 0 to 2 LSB, which meets trim_mismatch with little margin (the crossing less the least-ripple point spreads by 1.08 LSB). The row stays in signoff/pending, with the budget and the attempts that explain the rest (doc/attempts/trim_mismatch.md).
     - model over 20 samples; loop prints each servo's phase margin; mismatch budget by group (signoff run of 5e901d7)
   * - E2
     - The StrongARM's input pair was 4/0.5 µm with 2 fingers, and the offset row read the stored chain's residual, so it could not see the pair.
     - blocks cmp_offset
     - The StrongARM pair is 8/0.5 µm (4 µm²) and the preamplifier pair 16/0.5 µm (8 µm²), from the kit's 2.2 mV·µm for one device. cmp_offset_mv is now the comparator cell's own offset at its inputs, 1.50 mV σ over 20 samples, and the chain's residual is printed as stored_offset_mv (28 µV σ), which the model's search uses.
     - model over 20 samples prints both (signoff run)
   * - E3
     - The kit's PSP gives separate fingers more overlap capacitance than one device with ng, and the channel signed off on the merged form. On Magic's netlist the least-ripple code at slow_cold was 31.
     - degrades trim_code
     - The extracted rows are judged on Magic's netlist as extracted. The followers are 80 fingers, L is 0.47 nH and the DAC's unit is 1.0 µA, which put the least-ripple codes between 7 and 23 on that netlist (doc/failures.md). The README gives both forms side by side at tt and slow_cold.
     - channel at every corner (signoff run); make forms
   * - E4
     - .ci/run installed its packages into whatever python3 it found, and Debian's own python3 refuses pip.
     - blocks the set-up on a stock interpreter
     - .ci/run makes two virtual environments under build/, one for the project's packages and one on the layout interpreter that adds gdstk, and puts the first on PATH for the benches.
     - .ci/run with Debian's python3 first on PATH and an empty HOME
   * - E5
     - At slow_bcs the search ran to code 31 and the channel took 34.5 mW, which no row judges.
     - degrades power at a crossing
     - The datasheet states the greatest supply power over the corners and crossings, 31.3 mW at slow_bcs with code 31. The search still runs to code 31 there, because the replica's gain never reaches k.
     - crossings print power and both codes (make crossings)
   * - E6
     - The replica cannot use the cells' slow servo, because a bit trial moves its current by several LSB within the 70 ns code-settling phase.
     - blocks trim_code once the cells have servos
     - The replica's servo crosses unity near 3.3 (slow_cold) to 7.7 MHz (fast) MHz with the vbr stack kept as feedforward. It tracks through reset and the first bit's code-settling phase and holds from that bit's tick 6 to the end of the search, because a servo that tracked at every bit followed the settling of the stack and the DAC line (doc/failures.md). The cells' servos cross unity near 0.11 to 0.21 MHz, below a third of the R_b·Cc pole at 0.86 MHz.
     - loop prints both servos' phase margins and unity crossings at every corner; channel prints the code error at every corner (signoff run of 5e901d7)
   * - E7
     - The accuracy budget was counted at tt only, while one LSB at slow_cold is half the share of the current, and the decision noise was left out.
     - degrades trim_mismatch
     - The mismatch budget was run by device group at tt and at slow_cold, each in its own LSB, on Magic's netlist as extracted with the servos, with the decision noise as a term of its own (README, Mismatch budget). The DAC law is kept for the trim-range work (G1).
     - mismatch budget at tt and slow_cold (5 seeds a group, commit 1ee157d); sizing.trim_spread on the signoff run of 5e901d7
   * - E8
     - In a two-cell mode of a delay select, cell 2's drain would carry the third follower's input.
     - blocks gd_flat in that mode
     - Open, for the delay select. The follower's input is now about a third smaller (80 fingers).
     - none yet
   * - E9
     - The extracted rows were signed off on a netlist that the project chose after seeing both forms.
     - blocks trim_code on the specification's netlist
     - Magic's netlist as extracted signs off every extracted row. The calibration transient alone runs on the same netlist with its fingers merged (the operating point is the same), because at tt and slow_cold both forms give the same calibrated code.
     - make forms; channel at every corner (signoff run)

The extracted sign-off was then read as built, and a second review worked the trim's range, the crossings and the order of the remaining work on paper. Their findings are F1 to F5 and G1 to G5. The trim-range work has since answered F1 to F4, G1, G3 and G4 as marked, and G2 and G5 stand as listed. H1 and H2 came from fault reports on the crossings of supply and process and on the power-up mute.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - The code moves the gain at 1 GHz by 13 to 18 dB over its range but the in-band tilt by only 1.0 to 1.7 dB, because each cell's all-pass transition lies near 9 GHz, above the band. A tilt that the DC replica cannot see moves the least-ripple code by 2 to 3 codes per 0.1 dB.
     - blocks trim_code at crossings, degrades trim_mismatch
     - Built in part. The DAC steps the current by 6.4 to 7.8% a code (G1), and the whole range moves the tilt by 0.7 to 2.7 dB at every corner and crossing (README, Trim authority and range). The tilt per code at tt rose from about 0.04 to 0.07 dB. The transition was not moved, and the tilt sources that the replica cannot see (R1·Cd at the passives' corner, the followers' speed at fs and sf) still leave slow_bcs and fast_hot outside 2 LSB.
     - channel prints tilt_code00_db, tilt_code31_db and zero_tilt_code at every corner (signoff run of the quedal and crossings configurations, a8ffab3 and b2eaa0c)
   * - F2
     - The bottom of the range is dead: below about 5 units the cells are nearly off and flat, which the least-ripple search could take for a minimum.
     - degrades trim_code, wastes range
     - Built. Code 0 lies at about 16 µA of master current at tt, and the gain at 1 GHz at code 0 is printed at every corner and crossing. fs alone keeps a nearly flat tilt below about 35 µA.
     - channel prints gain_1g_code00_db and gain_1g_code31_db (runs of a8ffab3 and b2eaa0c)
   * - F3
     - Crossings that held once now miss trim_code, and they run outside CI, so a change that breaks one shows only in the pending list.
     - degrades the calibration at crossings
     - Built. signoff/crossings.toml holds the crossings as corners with the specification's limits on the extracted core, make signoff runs it in CI after the core and the channel, and the rows it misses stand in signoff/pending under its own keys.
     - signoff run signoff/crossings.toml (in .ci/run)
   * - F4
     - 11% of the divider's tap leg is rsil, fitted to the replica's temperature slope before the servos, a cause that no device of the replica shares.
     - degrades trim_code at resistor corners and over temperature
     - Built. The share is 5%, set on the least-ripple point's measured rise of 160 ppm/K at ss with the servos and the select's loads, whose cause is the followers' bias following the reference (README, Trim authority and range). The passives' corner, which rsil also spreads, is not a cause of the slope, and slow_bcs stays open.
     - calsweep at slow and slow_cold with the servos (commit 181239a); the followers' current raised by 20% at slow_cold (commit 6b5c6f7)
   * - F5
     - trimdac.sp described a 10 µA reference and 1.25 µA units, and this record said a reading was done by a person.
     - reading
     - Fixed. trimdac.sp gives the 8 µA reference and the 1.0 µA unit, and this record says which runs and files were read.
     - reading of cells/trimdac.sp and this file
   * - G1
     - A fixed-fraction DAC law at 8.6% steps spends codes 0 to 12 in the dead band, and one at 5% makes the servos' mismatch about 0.6 LSB of σ.
     - blocks trim_mismatch or the range aims
     - Built, at 6.4 to 7.8% a code. The law holds the zero-tilt codes of every corner and crossing of the two-cell mode at least two codes inside the range but slow_cold with 0.9 L (1.5 codes from the top), and not the four-cell mode's at slow and slow_cold. trim_mismatch misses by one sample of 20 in the new LSB.
     - DC sweeps of the DAC's law at seven corners; model bench over 20 samples (run of a8ffab3 and b2eaa0c)
   * - G2
     - The replica's servo had no signal to hold on before the Cs resets open.
     - degrades trim_code and trim_mismatch
     - Built, with its aim not met. The logic gives a hold output at tick 6, one cycle before zero falls, with 12 cycles a bit and 63 in all. The loop bench prints the replica's step gain after a real hold against an ideal hold: 0.26 LSB at tt, 0.44 at slow, 0.50 at slow_cold and 0.10 at fast, against an aim of 0.1, because vbr still moves from the step to the strobe while the servo holds (signoff/pending).
     - logic bench and reset test; loop prints servor_hold_step_lsb at every corner (signoff run of 5e901d7)
   * - G3
     - The delay select loads cell 2's drain and vbp, so a range and k fitted before it would be fitted again.
     - blocks the four-cell trim_code row
     - Built. The select's devices and the second pair stand on the channel's schematic in every bench (README, Delay select), and the range and k were fitted with them.
     - channel in both modes at slow and slow_cold (commits c9fbaa8 and 89b1ec3)
   * - G4
     - In the four-cell mode three of four drains carry a follower's input, which adds about 4.5 points of delay deviation.
     - blocks the flatness row in the four-cell mode
     - Budgeted. The four-cell mode's deviation is 10.9 to 14.9% at its least-ripple code, so no τC cut was made. Its tilt does not reach zero inside the range at slow and slow_cold, which the next work's per-mode range must fix.
     - sizing/fourcell.py at tt, slow, slow_cold and fast (commit 89b1ec3)
   * - G5
     - The second pair of cells adds noise, about 5.8 nV/rtHz at slow in the four-cell mode against the planned 5.
     - blocks the planned four-cell noise row
     - Open, for the delay select.
     - none yet

   * - H1
     - Supply raised the followers' current 17%; calibration missed by 4 to 5 codes where supply and process pair reversed.
     - blocks trim_code
     - Follower unit's drain held at gate level; divider leg part rhigh.
     - channel at every crossing
   * - H2
     - The mute held FOL1's gate at vb, no AC ground: 1 dB of mute.
     - blocks the mute
     - A 240 µm shunt at the pin; servos run while muted.
     - channel's mute row
