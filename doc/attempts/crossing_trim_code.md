# crossing_trim_code

The row trim_code of signoff/crossings.toml asks, at every crossing, for the calibrated code within 2 LSB of the code of least ripple in an exhaustive sweep, on Magic's netlist of the drawn core as extracted. After attempt 4, `signoff sim signoff/crossings.toml channel --corner X` on commit 32c0722 and the CI run of e07e427 give fs 2, sf 1, slow_bcs 11, fast_hot 4, tt with 0.9 L 0, tt with 1.1 L 2, slow_cold with 0.9 L 1 and slow_cold with 1.1 L 1 LSB. The whole configuration last ran on commit b2eaa0c (doc/crossings.md): fs 2, sf 1, slow_bcs 3, fast_hot 5, tt with 0.9 L 0, tt with 1.1 L 2, slow_cold with 0.9 L 6 and slow_cold with 1.1 L 4 LSB. The row stays in signoff/pending for slow_bcs and fast_hot.

Before this work (`make crossings` on commit 5e901d7, linear DAC of 8 + 3·code units, k = 0.955, 11% rsil) the row missed at slow_bcs by 14, at slow_cold with 0.9 L by 4 and at fast_hot by 3 LSB.

## Attempt 1: a fixed-fraction LSB over the old placement

The DAC became a chain of five mirrors, one ratio a bit, with steps of about 7% (G1 of the design review asks for 6.5% or more). Its first placement spanned about 21 to 175 µA of master current at tt, so that the zero-tilt currents of the old sweeps, from 26 µA (fast_hot) to 82 µA (slow_cold with 0.9 L) in units of the old law, fell on codes 5.6 to 22.6. The DAC's schematic was put into Magic's netlist of the core in place of the drawn DAC, and `python3 -m sizing.calsweep` swept all 32 codes at the four corners and four crossings. The tilt per code at tt rose from about 0.04 to 0.075 dB, but above about 9 mA a cell the tilt fell again at every corner and the replica's gain peaked with it, so slow had two equal ripple minima (0.16 dB at codes 16 and 27), slow_bcs a second one at code 25 and fast_hot a second zero-tilt point at code 24. The replica's gain at the least-ripple code ranged from 0.833 (slow_bcs) to 0.981 (sf) against k = 0.955, so slow_bcs could not be reached and fs and fast_hot lay about 3 and 4 LSB off. The placement was rejected before a full run.

## Attempt 2: the range below the turn of the tilt, with the select's loads and k fitted again

The delay select's devices went onto cell 2's drain (README, Delay select), the law was moved to about 16 to 125 µA at tt, so that its top stays near the current where the tilt turns, and the DAC was drawn (commits 6b5c6f7 to 89b1ec3). 32-code sweeps of the extracted core with the select's loads (commit 181239a) gave the replica's gain at the least-ripple code as 1.007 (tt), 1.036 (slow), 1.016 (slow_cold), 1.002 (fast), 0.980 (fs), 1.041 (sf), 0.922 (slow_bcs), 0.968 (fast_hot), 1.045 (tt with 0.9 L) and 1.033 (slow_cold with 0.9 L). k went to 1.018 and the rsil share of the tap leg to 5%, which fits the measured rise from slow_cold to slow. In the DC search of the model bench this put tt, slow_cold and fast within one code (tt 17 against 17, slow_cold 28 against 28), and from the sweeps fs, sf and both L crossings within 2 LSB, while fast_hot (about −2.5 LSB) and slow_bcs (the replica's gain peaks at 0.985, below its k) stayed outside. The channel bench's calibration transient did not follow the DC search at the slow corners: slow_cold 23 against 28 and slow 23 against 26 (`signoff sim signoff/quedal.toml channel`, commit 89b1ec3 with the divider change uncommitted).

## Attempt 3: a faster DAC, and the crossings run

The slow-corner gap was taken for the DAC's settling, because its mirrors of w=2u l=4u units took over 100 ns to settle to 1% at slow_cold against 70 ns of code settling. The units were cut to w=1u l=2u (w=3u l=2u in bit 4), which settle in 16 to 42 ns, and the DAC was drawn again (commit 212986e). slow_cold still calibrated to code 23 against 28. A transient of the calibration with the inner nodes written out showed the tap's step short by about 3.5 mV at the trial of code 24, while vbr was still rising from the code step when zero fell (doc/failures.md). A smaller vbr decoupling capacitor, a faster vbr sink loop, four times smaller mirror units and the divider at half its resistance did not move the code, so the cause is not established. The crossings run of b2eaa0c then gave the figures at the top of this record. slow_bcs improved from 14 to 3 LSB because the new range spans its least-ripple code, fast_hot lands 5 codes high (the replica's gain at its least-ripple code is 0.968 against the divider's 1.026 at 85 °C), and the two slow_cold crossings land 4 and 6 codes low, like slow_cold itself.

## Attempt 4: the calibration transient settled

The cause of the slow-corner gap was found and removed (doc/failures.md; commit 32c0722, and af0aee6, which shortened the vbr sink pair in place of 32c0722's 32 µA amplifier): vbr's sink loop, the reference kicked through the sinks' fixed shares, and a common-mode current through the sampling capacitors that only the tap's leg turned into a voltage were still settling when zero released. With that fixed on commit 32c0722, k unchanged, the channel bench calibrates within one code of the DC search, and the two slow_cold crossings went from 6 and 4 LSB to 1 and 1, with fs, sf and both tt crossings unchanged. slow_bcs went from 3 to 11 LSB: its calibration now reaches code 31, where the DC search on the replica's gain (0.922 at the least-ripple code against k = 1.018, peaking at 0.985 near the top) always ends, and it uses 30.3 mW there. The 3 LSB of b2eaa0c was the transient's error landing the search at 23, as it did at every ss corner, and not a property of the trim. fast_hot went from 5 to 4 LSB (19 against 15).

## Analysis

Two causes were found, and neither is in the range. The least-ripple point moves with quantities that the DC replica does not see: with only the passives' corner changed, slow and slow_bcs differ by 0.114 of replica gain, because R1·Cd sets the drain's time constant and the replica sees R1 at DC only, and the PMOS followers' speed separates fs and sf by 0.061. No divider ratio follows those, so fast_hot and slow_bcs need a replica that sees the drain's time constant, or cells whose transition lies nearer the band. The second cause that this record named, the calibration transient at the ss corners landing 3 to 6 codes below the DC search, is removed (attempt 4). What remains is the first: the least-ripple point at slow_bcs and fast_hot lies where the DC replica reads 0.922 and 0.968, against 1.002 to 1.045 at every other corner and crossing. A divider that follows R1's sheet resistance would need about 11% of ratio between the worst-case and the best-case passives, and a share of a second resistor type large enough for that would also set the divider's temperature slope, which the 5% rsil share now fits to the slow corners; that trade was not worked out. A replica that sees the drain's time constant would need its step at RF rather than at DC. Neither was built in this work.
