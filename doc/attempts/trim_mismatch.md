# trim_mismatch

The code that the calibration picks must lie within 2 LSB of the least-ripple code in every one of 20 mismatch samples at tt. The model bench (benches/model.py) takes the replica's step gains, the divider ratio and the comparator's input offset of each sample on transistors, and the model (quedal/model.py) runs the SAR search on them. The least-ripple code of the sample comes from a forced-code sweep of the channel in the same bench. The row is met in the sign-off run of commit 5e901d7 (attempt 7), with code errors from 0 to 2 LSB over the 20 samples, and with little margin (below).

## Attempt 1: offset-stored gain ahead of the comparator

Three AC-coupled gain stages of about 7 each (45 dB at tt) now sit between the sampling capacitors and the comparator, and store their offsets during the zero phase. The comparator's input offset fell to 31 µV sigma. The first-cut replica (1/16 of a cell) and vb stacks (1/200) were still in place. `python3 -m sizing.mismatch_budget --group "all groups" --all-seeds 20` (schematic, seeds 1 to 20) gave code errors from 0 to 12 LSB, with a trim sigma of 4.2 LSB. One group at a time (10 seeds each) gave 4.5 LSB for the replica with its vbr stack, 4.7 LSB for the vb stack, 0.3 LSB for the DAC, 0.17 LSB for the divider and 0.08 LSB for the comparator.

## Attempt 2: replica and bias stacks rebuilt

The replica was rebuilt at 1/4 of a cell, with the cells' finger width and length in every device and R1 from 16 copies of the cell's R1 unit. The vb and vbr stacks were raised to 1/10 of a cell and fed from the followers' bias, and k was set to 1.085 from sweeps of the extracted core. `signoff sim signoff/quedal.toml model --corner tt --samples 20` on the extracted core gave code errors from 0 to 3 LSB, with 2 of 20 samples at 3 LSB. The comparator offset sigma was 33 µV. `python3 -m sizing.mismatch_budget --seeds 10` (schematic core without wire loads, one group at a time) gave these trim sigmas:

| Group | Trim sigma (LSB) |
|---|---|
| vb stack and its DAC copy | 0.99 |
| replica with its vbr stack | 0.63 |
| cells and followers | 0.42 |
| DAC | 0.29 |
| divider k | 0.06 |
| offset-stored gain and comparator | 0.03 |

In the 20 samples the searched code stays between 6 and 9, while the least-ripple code spreads from 7 to 12, so the search misses what moves the cells rather than what moves the replica.

## Attempt 3: replica on the cells' vb stack

The vbr stack was removed, and the step ladder was returned to vb, so that an offset of the stack would reach the cells and the replica alike. The same 20-sample run gave code errors from 0 to 5 LSB, with 7 of 20 outside, and the vb-stack group rose to 1.27 LSB. A vb offset moves the replica's DC gain and the cells' least-ripple code by different amounts, so sharing the stack did not cancel it. The change was reverted.

## Attempt 4: bias stacks at 1/5 of a cell

Both stacks and their DAC copies were doubled, at 1.5 mW more supply power (20.8 mW at tt). The 20-sample run gave code errors from 0 to 4 LSB, with 3 of 20 outside, and the vb-stack group gave 0.95 LSB over 10 seeds. No gain was shown for the power, so the change was reverted.

## Attempt 5: L at 0.36 nH and k at 1.10

For margin on the delay deviation, L was cut to 0.36 nH and k raised to 1.10, which centres the nominal search on the least-ripple code at tt (9 against 9). The 20-sample run of `make model-records` (`signoff sim signoff/quedal.toml model --corner tt --samples 20`) gave code errors from 0 to 3 LSB, with 6 of 20 samples at 3 LSB. The samples' least-ripple code spreads from 8 to 13 while the searched code stays between 6 and 10, so the least-ripple code moves with mismatch by more than the search follows, as in attempt 2. The model's 200 draws from the samples' spread put 92% within 2 LSB (doc/model_records.md). The change was kept for the delay deviation.

## Where it stands

The design has since moved to Magic's netlist as extracted, finger by finger, where every finger draws its own mismatch, and was re-centred on it with 80-finger followers, L = 0.47 nH, a DAC unit of 1.0 µA and a divider whose ratio rises with temperature (doc/failures.md). That change was not aimed at this row, so it is not counted as an attempt. In the CI run of commit cd3bf62 the 20 samples give code errors from 0 to 6 LSB, with 5 outside 2 LSB. The samples' least-ripple code spreads from 8 to 14 while the searched code stays between 7 and 11, the same pattern as in attempts 2 and 5. The comparator cell's own offset (1.50 mV sigma) is now a figure of its own, and the search uses the stored chain's residual (28 µV sigma).

After attempt 5 the row stood at 3 LSB. The largest term is the offset of the vb stack, which drives a DC current through R1 in both cells. It moves their least-ripple code, and the DC replica cannot see it. The way forward is to remove that current at its cause, for example with a slow servo that nulls the DC voltage across each R1, rather than with more area in the stack.

## Attempt 6: DC servos in the cells and the replica

Each cell now has a slow servo that holds its drain at its gate through the follower's bias resistor, so R1 carries no DC current and M1 takes its load's current whatever the bias stacks' offsets. The cells' vb stack only holds the first follower's gate while the input is muted. The replica has a servo of its own into vbr, which tracks through reset and the first bit's code-settling phase and then holds to the end of the search, with the vbr stack kept as feedforward. k was fitted again to 0.955 from sweeps and calibration transients of Magic's netlist. `signoff run signoff/quedal.toml -j 6` on commit 45a93b6 (the model bench on Magic's netlist as extracted, 20 samples at tt) gave code errors from 0 to 3 LSB, with 1 of 20 samples outside 2 LSB: 7 samples at 0, 8 at 1, 4 at 2 and one at 3. The searched code spreads from 7 to 11 and the least-ripple code from 9 to 12, and the sample that misses (sample 6) has its least-ripple code at 12, the highest of the 20, while its replica reads 0.054 above k there. The signed error (searched less least-ripple code) has a mean of −0.45 LSB and a spread of 1.2 LSB, so the spread of the cells' least-ripple code, which a DC replica does not see, is now the largest term.

## Budget with the servos

`python3 -m sizing.mismatch_budget --corner tt --seeds 5 --jobs 3 --extracted build/extracted/core.spice` and the same at slow_cold, on commit 1ee157d, turned mismatch on for one device group at a time (5 seeds a group) on Magic's netlist as extracted. Its figures are in the README. Two things were found in reading them. First, every group read a mean trim of −1.33 LSB at tt and about −2.7 LSB at slow_cold, also those whose devices move nothing, while the model bench at nominal reads −0.03 LSB at tt. The kit's resistor models sit one standard deviation of their own mismatch high in its mismatch libraries whenever their mismatch is off, and a drawn sample has that same mean (doc/failures.md). Second, the trim of one sample is the crossing less the least-ripple code plus one half, and at tt the ripple at codes 9 and 10 differs by under 0.01 dB, so a group that only moves the least-ripple code across that flat minimum reads a spread of up to half a code. The group figures therefore bound each group's share rather than measure it.

## Attempt 7: vbr stack one instance a finger

The kit draws L and W once an instance whatever its fingers, and the vbr stack in the reference's schematic was three devices with ng (17, 4 and 8 fingers), while the replica it feeds is drawn and extracted one finger a device. The stack's feed, NMOS diode and PMOS diode are now one instance a finger, as they will be drawn, and nothing else changed. `signoff sim signoff/quedal.toml model --corner tt --samples 20 -j 7` on that netlist gave code errors from 0 to 2 LSB over 19 samples: 7 at 0, 6 at 1 and 6 at 2. Sample 2 gave no figure, because its offset deck stopped with a timestep too small, which the 100 ps step limit of the bisection has since removed (doc/failures.md). The searched code spreads from 7 to 11 and the least-ripple code from 9 to 12. Taken as continuous values (the crossing of the replica's gain with k, and the least-ripple point from a parabola through the three least ripples), the crossing less the least-ripple point has a mean of −0.09 LSB and a spread of 1.10 LSB over the 19 samples. With that spread, one sample in twenty falls outside 2 LSB on average, so about two runs of 20 samples in three hold at least one (a draw of a million samples from that spread, with the least-ripple point spread evenly between codes). The row is judged on the whole sign-off run below.

`signoff run signoff/quedal.toml -j 5` on commit 5e901d7, which is this attempt's netlist with the bench's 100 ps step limit, gave code errors from 0 to 2 LSB over all 20 samples: 8 at 0, 7 at 1 and 5 at 2, so trim_mismatch is met. Sample 2 gave 0 LSB, and the other 19 gave the same codes as the attempt's run. `python3 -m sizing.trim_spread build/signoff/quedal` on that run gives the crossing less the least-ripple point a mean of −0.07 LSB and a spread of 1.08 LSB. The crossing spreads by 1.07 codes and the least-ripple point by 0.86 codes, with a correlation of 0.38. The replica's gain at code 10 spreads by 0.024, 1.08 LSB, against 0.09 LSB for the divider ratio and 21 µV for the stored offset.

## Where it stands with the servos

The row is met on the sign-off's 20 samples, but the spread that they show puts a sample outside 2 LSB in about two sets of 20 in three. Three causes remain. The replica's gain at a given code spreads by about one LSB, more than its devices' own mismatch explains on paper (its R1 of 16 units has 0.17% σ, its load of 25 fingers under 1% of current), which suggests that part of it comes with the servo's hold of vbr at the first bit, whose correction at other codes scales with the stack's current. That was not run on its own. The integer search keeps the code below the crossing while the least-ripple code is the nearest one, which costs half a code on the low side, and the kit's resistor mismatch adds about −0.6 LSB of offset to every drawn sample at tt. The next steps are to split the servos' and the replica's groups in the budget on continuous values, to centre the search half a code up once the divider's temperature slope fits both slow corners, and to give each cell's R1 four units, which halves its 0.68% σ.

## In the 7% LSB of the exponential DAC

With the exponential DAC, the select's loads and k = 1.018, `signoff run signoff/quedal.toml -j 4` on a8ffab3 gave code errors of 0 (4 samples), 1 (9), 2 (6) and 3 LSB (1) over the 20 samples at tt, so one sample misses. One LSB is now about 7% of the current at tt against 8.1% before, which widens the spread in LSB by about 1.15, and the row was met before with one sample in twenty expected outside. No change was made for this row in this work, and it is open in signoff/pending.

With the settled calibration transient of commit 32c0722, which changed the reference's fixed sink shares, the vbr sink's amplifier and the sampling network but nothing that the model bench's DC search reads beyond the reference's operating point, `signoff sim signoff/quedal.toml model --corner tt` (20 samples) gave code errors of 0 (5 samples), 1 (8), 2 (6) and 3 LSB (1, sample 8, searched 15 against a least-ripple code of 18), so the row still misses by one sample. The searched code spreads from 15 to 19 and the least-ripple code from 16 to 19; the signed error has a mean of −0.05 LSB, so no shift of k would take the −3 of sample 8 inside without pushing the +2 of samples 2, 5, 16 and 17 toward +3. The spread itself is the cause, as in attempts 2, 5 and 6, and the largest measured groups in it are the servos' offsets and the replica with its stack (README, Mismatch budget). No change was made for this row in this work, and it stands in signoff/pending.
