# trim_code

The calibrated code must lie within 2 LSB of the code of least ripple at every corner. The row is met at tt, slow and fast, and missed at slow_cold. Every figure here is from the schematic.

## Attempt 1: k from the typical corner

The divider ratio was set to the replica gain at the tt code of least ripple (k = 0.955, 60 mV step, DAC of 16 + 2·code units). The calibration sweeps (`python3 -m sizing.calsweep`, run on the schematic of that commit) gave replica gains at the least-ripple codes of 0.959 (tt), 0.975 (slow), 0.879 (slow_cold), 0.946 (fast), 0.939 (fs) and 0.963 (sf). With about 0.006 of gain per LSB at slow_cold, k = 0.955 lands more than 12 LSB from the least-ripple code there. Not run through the channel bench at slow_cold.

## Attempt 2: smaller step, faster replica bias, k from all corners

The step was cut to 45 mV so that the replica follower keeps over half its current, the replica bias stack was run at four times the current with 2 pF on vbr so that it settles within a trim step, and k was set to 1.01 from the sweeps of all corners. The replica gains at the least-ripple codes were then 1.001 (tt), 1.007 (slow), 0.893 (slow_cold), 0.982 (fast), 1.028 (fs) and 1.005 (sf). The whole sign-off run gave code errors of 1 (tt), 1 (slow), 8 (slow_cold) and 2 (fast) LSB. At slow_cold the replica gain reaches only 0.952 at code 31, so the search ends at the top of the range.

## Where it stands

Only slow_cold needs a replica gain about 0.1 below the other corners. It combines the slow process with the lowest reference current (7.4 µA against 12 µA at tt), so the followers run 39% below their typical current while the drain capacitance is at its largest. A DC replica cannot see that. One more attempt is planned before the row is judged out of reach; the best figure so far is 8 LSB.
