# gd_flat_4g

The stretch row asks for a group-delay deviation from the 1 GHz value of at most 15% over 0.3 to 4 GHz. It gates nothing. Every figure below is from Magic's netlist of the drawn core with every other block on its schematic, from `signoff sim signoff/quedal.toml channel` at each corner.

## Attempt 1: L = 0.4 nH, k = 1.085

The deviation was 11.6% (tt), 15.5% (slow), 16.8% (slow_cold) and 6.9% (fast), in the CI run of commit 48fbe69. The delay rises towards 4 GHz because the source inductor and the drain capacitance form a pair of poles whose peaking lifts the delay above 3 GHz.

## Attempt 2: L = 0.36 nH, k = 1.085

A smaller L leaves less of that peaking. The deviation was 9.8% (tt), 13.5% (slow), 14.9% (slow_cold) and 5.5% (fast), so the row was met at every corner. The least-ripple codes rose by about one code while the DC replica's codes stayed, and the fast corner calibrated to code 5 against a least-ripple code of 7, exactly at the 2 LSB of the binding trim_code row. This was run on a scratch copy of commit 960728f with only L changed, and not kept.

## Attempt 3: L = 0.36 nH, k = 1.10

k was raised so that every sign-off corner lands within one code of its least-ripple code. The code errors are 0 (tt), 1 (slow), 1 (slow_cold) and 1 (fast) LSB. The deviation is 12.0% (tt), 13.5% (slow), 16.0% (slow_cold) and 8.2% (fast). At slow_cold the calibration now picks code 21, one above the least-ripple code 20, where the deviation was 14.9% in attempt 2.

## Attempt 4: Magic's netlist as extracted, L = 0.47 nH

The extracted rows moved to Magic's netlist as extracted, finger by finger, and the design was re-centred on it with 80-finger followers, L = 0.47 nH, a DAC unit of 1.0 µA and a divider whose ratio rises with temperature (doc/failures.md). The deviation over 0.3 to 4 GHz is 7.8% (tt), 12.9% (slow), 11.1% (slow_cold) and 3.4% (fast) in the CI run of commit cd3bf62, so the row is met at every corner. The smaller followers take capacitance off the drains, so the least-ripple point needs less peaking from L and gm1.

## Where it stood after attempt 3

Attempt 3 is the committed design, because the binding trim_code row keeps one code of margin there, and the stretch row is missed by 1.0 point at slow_cold only. A deviation below 15% at slow_cold needs the calibration to land on the least-ripple code or below it there, which the spread of the replica's gain per code (0.013 at slow_cold against 0.05 at fast) does not allow with one k.

## With the servos

The servos and k = 0.955 were not aimed at this row, so they are not counted as an attempt. In the sign-off run of commit 5e901d7 (Magic's netlist of the core as extracted) the deviation is 10.5% (tt), 15.9% (slow), 11.6% (slow_cold) and 3.1% (fast). At slow the calibration lands on code 18, two codes above the least-ripple code 16, and the row is missed there. It is in signoff/pending.

## With the exponential DAC and the settled calibration

Nothing was changed for this row, so this is not an attempt. With the delay select's loads on cell 2's drain and the exponential DAC, the sign-off run of a8ffab3 gave 14.1% (tt), 12.4% (slow), 6.2% (slow_cold) and 7.9% (fast), with slow and slow_cold calibrated three and five codes below their least-ripple codes. Once the calibration transient settled (commits 32c0722 and af0aee6, doc/failures.md), `signoff sim signoff/quedal.toml channel --corner X` on the netlists of af0aee6 gave 12.4% (tt, code 17), 15.3% (slow, code 25), 15.1% (slow_cold, code 28) and 9.5% (fast, code 12): at slow and slow_cold the calibrated code now lies at or next to the least-ripple code, where the delay rises more between 3 and 4 GHz. The stretch row stands in signoff/pending.
