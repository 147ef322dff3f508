# trim_code

The calibrated code must lie within 2 LSB of the code of least ripple at every corner. The row is met at tt, slow, slow_cold and fast on the extracted core (last section). Figures up to attempt 3 are from the schematic, and the later sections are from Magic's netlist of the drawn core.

## Attempt 1: k from the typical corner

The divider ratio was set to the replica gain at the tt code of least ripple (k = 0.955, 60 mV step, DAC of 16 + 2·code units). The calibration sweeps (`python3 -m sizing.calsweep`, run on the schematic of that commit) gave replica gains at the least-ripple codes of 0.959 (tt), 0.975 (slow), 0.879 (slow_cold), 0.946 (fast), 0.939 (fs) and 0.963 (sf). With about 0.006 of gain per LSB at slow_cold, k = 0.955 lands more than 12 LSB from the least-ripple code there. Not run through the channel bench at slow_cold.

## Attempt 2: smaller step, faster replica bias, k from all corners

The step was cut to 45 mV so that the replica follower keeps over half its current, the replica bias stack was run at four times the current with 2 pF on vbr so that it settles within a trim step, and k was set to 1.01 from the sweeps of all corners. The replica gains at the least-ripple codes were then 1.001 (tt), 1.007 (slow), 0.893 (slow_cold), 0.982 (fast), 1.028 (fs) and 1.005 (sf). The whole sign-off run gave code errors of 1 (tt), 1 (slow), 8 (slow_cold) and 2 (fast) LSB. At slow_cold the replica gain reaches only 0.952 at code 31, so the search ends at the top of the range.

## Attempt 3: replica and bias stacks at the cells' own geometry and bias

The replica was rebuilt at 1/4 of a cell with the cells' finger width and channel length in every device, and its R1 from two strings of eight copies of the cell's R1 unit (w = 4 µm, l = 1.3 µm). The vb and vbr stacks were raised to 1/10 of a cell at the same densities and are fed from the followers' own bias (vbpf), so the PMOS diode carries the follower's current density at every corner. The reference feed of each stack sink now sits one follower-density diode above the sink, because at the 0.5 V longer VSD the short-channel feed gave 7% more current and put vb 6 mV low. The estimated metal on g1, g2, d1 and out was added at the same time, and L was re-centred from 0.25 to 0.4 nH for it.

Scratch sweeps on the intermediate schematic (L = 0.45 nH, before the DAC offset was raised) separate the causes:

| Change at one corner | Least-ripple code | Replica gain there |
|---|---|---|
| none, slow_cold | 23 | 1.096 |
| follower current ×1.17, slow_cold | 28 | 1.202 |
| follower current ×1.67 (typical current), slow_cold | beyond 31 | above 1.375 |
| none, tt | 11 | 1.110 |
| follower current ×0.92, tt | 10 | 1.047 |

The least-ripple replica gain moves by about 0.7 per unit change of ln(follower current), while the replica's own gain at a fixed code moves by about 0.37. Holding the followers' current at its typical value at slow_cold therefore overshoots by a wide margin, and the fall of the constant-gm reference at cold is close to what the cells need. A PMOS constant-gm follower bias (l = 0.3 µm units, rppd at R1's width) was tried and dropped, because the followers' gm·R1 still fell 13% from tt to slow_cold (12% with the NMOS reference) and the follower current at fast rose 16%. Swapping the new R1 strings for a single strip with the old head fraction raised the least-ripple gain by 0.028 at tt and 0.030 at slow_cold, so it did not move the gap. Putting the replica of attempt 2 back into the new design widened the gap between tt and slow_cold from 0.029 to 0.052.

On the committed schematic (L = 0.4 nH, DAC of 8 + 3·code units) `python3 -m sizing.calsweep` gave:

| Corner | Least-ripple code | Replica gain there | Gain per LSB |
|---|---|---|---|
| tt | 10 | 1.137 | 0.026 |
| slow | 16 | 1.118 | 0.009 |
| slow_cold | 22 | 1.103 | 0.010 |
| fast | 7 | 1.139 | 0.038 |
| fs | 9 | 1.098 | 0.030 |
| sf | 11 | 1.179 | 0.023 |

No single k rounds at every corner, because the gain per LSB spans a factor of four. k = 1.115 puts the search result within one code of the least-ripple code at the four sign-off corners, and the channel bench (`signoff sim signoff/quedal.toml channel --corner X`, schematic) gave:

| Corner | Calibrated code | Least-ripple code | Code error (LSB) | Delay deviation (%) |
|---|---|---|---|---|
| tt | 9 | 10 | 1 | 7.5 |
| slow | 17 | 16 | 1 | 12.2 |
| slow_cold | 23 | 22 | 1 | 12.4 |
| fast | 6 | 7 | 1 | 4.8 |

The search on the sweep's DC gains picks 15 at slow, two codes below the transient result, so about 0.017 of replica gain is lost to settling or comparator offset at slow. At the sf crossing the same k gives code 8 against 11 (3 LSB), from the sweep, not run through the channel bench.

## On the extracted core

The drawn core carries 189 fF of wiring on each gate node against the 100 fF estimate, which moved the least-ripple codes down by 1 to 3 codes. `python3 -m sizing.calsweep --extracted build/extracted/core_merged.spice` on Magic's netlist of the core gave:

| Corner | Least-ripple code | Replica gain there | Gain per LSB |
|---|---|---|---|
| tt | 8 | 1.080 | 0.032 |
| slow | 13 | 1.085 | 0.014 |
| slow_cold | 19 | 1.068 | 0.013 |
| fast | 6 | 1.098 | 0.043 |
| fs | 7 | 1.030 | 0.039 |
| sf | 9 | 1.128 | 0.029 |

The spread of the least-ripple gain over the sign-off corners (0.030) is now below the gain of one LSB at tt and fast, and 2.3 LSB at slow_cold. The SAR search on these gains lands within one code of the least-ripple code at all four sign-off corners for any k from 1.080 to 1.090, and k = 1.085 was chosen from the middle of that range. The fs and sf crossings then land 1 and 2 codes away.

## Where it stood before the exponential DAC

The row is met on the extracted core at every sign-off corner. `signoff sim signoff/quedal.toml channel --corner X` gave calibrated and least-ripple codes of 8 and 8 (tt), 13 and 13 (slow), 20 and 19 (slow_cold) and 5 and 6 (fast). The margin is thinnest at slow and slow_cold, where one LSB moves the replica gain by only 0.013 to 0.014.

## With the exponential DAC and the select's loads

The delay select's devices on cell 2's drain and the exponential DAC (README, Trim authority and range) raised the zero-tilt currents, and k was fitted again from DC sweeps to 1.018 with 5% rsil. `signoff run signoff/quedal.toml -j 4` on a8ffab3 gave calibrated and least-ripple codes of 18 and 17 (tt), 23 and 26 (slow), 23 and 28 (slow_cold) and 11 and 12 (fast), so the row misses at slow and slow_cold, while the model bench's DC search on the same netlist gives 28 against 28 at slow_cold. Four changes aimed at the calibration transient were run at slow_cold (and three at slow): the DAC's mirror units four times smaller, so that it settles within 16 to 42 ns; vbr's decoupling capacitor at 1 and 0.5 pF; the vbr sink loop's compensation at 50 and 20 fF; the divider at half its resistance with twice the ladder current. Every one left the code at 23 (doc/failures.md), and the row stood in signoff/pending until attempt 4.

## Attempt 4: settling of the calibration transient

A code-step transient of the channel with the servo held, and calibration transients with the inner nodes written out, at slow and slow_cold on the merged netlist, found three things still settling when zero released the sampling capacitors 70 ns after the code step: vbr, behind a sink loop that took 61 ns; the reference, kicked by 5 mV through the gate of the sinks' fixed shares in triode; and vcm, whose drift drew a current through the tap leg's 3.8 kΩ that d_r's side did not see (doc/failures.md gives the waveforms' figures). The fixed shares went to short units, the sampling network's input switches to 4 µm, and d_r now reaches its sampling capacitor through a copy of the tap leg's resistance. The vbr sink loop was first sped up with a 32 µA amplifier (commit 32c0722), which gave 18 / 17, 27 / 26, 28 / 28 and 12 / 12 at the four corners, but made the model bench find a second operating point at slow_cold in CI, so the amplifier went back to 8 µA and the sink pair to l=0.13u instead (commit af0aee6). k stays 1.018. `signoff sim signoff/quedal.toml channel --corner X` on the netlists of af0aee6 (Magic's netlist of the core as extracted) gave:

| Corner | Calibrated code | Least-ripple code | Code error (LSB) | Delay deviation (%) |
|---|---|---|---|---|
| tt | 17 | 17 | 0 | 10.6 |
| slow | 25 | 26 | 1 | 12.9 |
| slow_cold | 28 | 28 | 0 | 13.3 |
| fast | 12 | 12 | 0 | 8.5 |

The row is met at every sign-off corner. The model bench's DC search gives 17 at tt and 27 at slow_cold on the same netlists, and 26 at slow and 11 at fast on a8ffab3, so the transient lands within one code of it.
