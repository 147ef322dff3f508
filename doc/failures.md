# Design failures

Each entry is a failure met while the first cut was designed, with its cause and its fix. Figures are from schematic simulations.

## Gain peaking with a 0.4 nH source inductor

With L = 0.4 nH and Ro near 0.3·R1, the two-cell gain rose by 1.5 dB from 1 to 4 GHz at the flat current, and the ripple fell steadily towards the lowest trim current, where the gain was 6 dB down. The cause is the pair of complex poles that the drain capacitance forms with the source inductor: the ω² term of the response turns negative when a2 − 1 exceeds τC/(2τL). L was cut to 0.25 nH, so the least-ripple point lies inside the trim range.

## Least-ripple code off the top of the range at the slow corners

With the load device at L = 0.3 µm (600 µm wide) each drain carried about 0.7 pF more, and the input pole of the termination added more roll-off. The least-ripple code then lay above code 31 at slow and slow_cold. The load was moved to minimum length (200 µm), and the trim step doubled to two DAC units with a fixed part of 9 units, which puts the least-ripple codes between 5 and 26 over the corners.

## Replica gain read below the cell's small-signal gain

The replica gain from a 60 mV step is 0.96 at the tt code of least ripple, where the cell's own DC gain is close to 1. The step is a secant of a curve that bends, because the follower loses half of its current during the step. The divider ratio k is therefore taken from the replica gain at the least-ripple code over the corners (sizing/calsweep.py), not from the small-signal flat condition.

## Supply power read as zero

The first channel bench read the supply current from the ramp source's branch, which `linearize` did not carry, and printed 0 mW. The current is now taken from the drop across the 0.5 Ω supply pin resistor of the bench.

## Calibration transient too slow for CI

The first calibration transient (1 µs ramp, 1.5 µs reset, 100 ps step cap) took 4.5 minutes at tt. The ramp is now 0.2 µs, the reset 0.5 µs (twice the slowest bias settling), and the step cap 500 ps. The calibrated code stayed the same (11 at that time), and the run takes under 2 minutes.

## vbr held at the supply after a slow ramp

In the first reference, a 50 µs supply ramp left vbr near vdd at tt, slow_cold and fast, because the calibration network's 12 µA ladder current pulled vbr up and cut off the sink amplifier before the core had started. A fixed, saturated share of the sink current, gated from the core, now starts both stacks on every ramp tried.

## Follower current sources moved with corner

Without a cascode, the vbpf unit current moved ±7% over the corners, because the NMOS output conductance of the kit hardly falls with longer channels. The vbpf diode is now fed by a cascoded NMOS mirror with self-biased cascodes.

## Trim decisions upset by vbr drift

With k set from the static sweeps, the calibration at tt kept landing one to two codes below the sweep's prediction, whatever k was. The replica bias vbr was still moving by 0.3 to 4 mV between the release of the comparator reset and the strobe, and a vbr drift reaches the comparator as (1 + |A|) times itself, against 0.5 mV for one LSB. The vbr stack now runs at four times the vb stack current with 2 pF on vbr, and the logic gives the code seven cycles to settle and the step two. The drift in the last trials fell to 0.1 to 0.2 mV, and the tt code moved to within one code of the least-ripple code.

## Supply ramp bypassed by the bench's own supply

The first calibration deck kept the fixed supply source of the other decks beside the ramp source and its pin resistor, so the chip saw its full supply from time zero and the power figure was the ramp source's current into that fixed source. The calibration deck now has the ramp as its only supply.
