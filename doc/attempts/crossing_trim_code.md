# crossing_trim_code

The row trim_code of signoff/crossings.toml asks, at every crossing, for the calibrated code within 2 LSB of the code of least ripple in an exhaustive sweep, on Magic's netlist of the drawn core as extracted. Since the supply work of attempts 5 to 8 the configuration also holds the crossings of 1.08 and 1.32 V with −40 and 85 °C at tt, ss and ff. In the CI run of 58a06ac the row is met at every crossing (code errors: fs 1, sf 1, slow_bcs 2, fast_hot 1, tt with 0.9 L 1, tt with 1.1 L 1, slow_cold with 0.9 L 2, slow_cold with 1.1 L 0, tt at 1.08 V and −40 °C 0, tt at 1.08 V and 85 °C 0, tt at 1.32 V and −40 °C 1, tt at 1.32 V and 85 °C 1, ss at 1.32 V and −40 °C 2, ss at 1.32 V and 85 °C 1, ff at 1.08 V and −40 °C 1, ff at 1.32 V and 85 °C 2 LSB).

Before this work (`make crossings` on commit 5e901d7, linear DAC of 8 + 3·code units, k = 0.955, 11% rsil) the row missed at slow_bcs by 14, at slow_cold with 0.9 L by 4 and at fast_hot by 3 LSB.

## Attempt 1: a fixed-fraction LSB over the old placement

The DAC became a chain of five mirrors, one ratio a bit, with steps of about 7% (G1 of the design review asks for 6.5% or more). Its first placement spanned about 21 to 175 µA of master current at tt, so that the zero-tilt currents of the old sweeps, from 26 µA (fast_hot) to 82 µA (slow_cold with 0.9 L) in units of the old law, fell on codes 5.6 to 22.6. The DAC's schematic was put into Magic's netlist of the core in place of the drawn DAC, and `python3 -m sizing.calsweep` swept all 32 codes at the four corners and four crossings. The tilt per code at tt rose from about 0.04 to 0.075 dB, but above about 9 mA a cell the tilt fell again at every corner and the replica's gain peaked with it, so slow had two equal ripple minima (0.16 dB at codes 16 and 27), slow_bcs a second one at code 25 and fast_hot a second zero-tilt point at code 24. The replica's gain at the least-ripple code ranged from 0.833 (slow_bcs) to 0.981 (sf) against k = 0.955, so slow_bcs could not be reached and fs and fast_hot lay about 3 and 4 LSB off. The placement was rejected before a full run.

## Attempt 2: the range below the turn of the tilt, with the select's loads and k fitted again

The delay select's devices went onto cell 2's drain (README, Delay select), the law was moved to about 16 to 125 µA at tt, so that its top stays near the current where the tilt turns, and the DAC was drawn (commits 6b5c6f7 to 89b1ec3). 32-code sweeps of the extracted core with the select's loads (commit 181239a) gave the replica's gain at the least-ripple code as 1.007 (tt), 1.036 (slow), 1.016 (slow_cold), 1.002 (fast), 0.980 (fs), 1.041 (sf), 0.922 (slow_bcs), 0.968 (fast_hot), 1.045 (tt with 0.9 L) and 1.033 (slow_cold with 0.9 L). k went to 1.018 and the rsil share of the tap leg to 5%, which fits the measured rise from slow_cold to slow. In the DC search of the model bench this put tt, slow_cold and fast within one code (tt 17 against 17, slow_cold 28 against 28), and from the sweeps fs, sf and both L crossings within 2 LSB, while fast_hot (about −2.5 LSB) and slow_bcs (the replica's gain peaks at 0.985, below its k) stayed outside. The channel bench's calibration transient did not follow the DC search at the slow corners: slow_cold 23 against 28 and slow 23 against 26 (`signoff sim signoff/quedal.toml channel`, commit 89b1ec3 with the divider change uncommitted).

## Attempt 3: a faster DAC, and the crossings run

The slow-corner gap was taken for the DAC's settling, because its mirrors of w=2u l=4u units took over 100 ns to settle to 1% at slow_cold against 70 ns of code settling. The units were cut to w=1u l=2u (w=3u l=2u in bit 4), which settle in 16 to 42 ns, and the DAC was drawn again (commit 212986e). slow_cold still calibrated to code 23 against 28. A transient of the calibration with the inner nodes written out showed the tap's step short by about 3.5 mV at the trial of code 24, while vbr was still rising from the code step when zero fell (doc/failures.md). A smaller vbr decoupling capacitor, a faster vbr sink loop, four times smaller mirror units and the divider at half its resistance did not move the code, so the cause is not established. The crossings run of b2eaa0c then gave the figures at the top of this record. slow_bcs improved from 14 to 3 LSB because the new range spans its least-ripple code, fast_hot lands 5 codes high (the replica's gain at its least-ripple code is 0.968 against the divider's 1.026 at 85 °C), and the two slow_cold crossings land 4 and 6 codes low, like slow_cold itself.

## Attempt 4: the calibration transient settled

The cause of the slow-corner gap was found and removed (doc/failures.md; commit 32c0722, and af0aee6, which shortened the vbr sink pair in place of 32c0722's 32 µA amplifier): vbr's sink loop, the reference kicked through the sinks' fixed shares, and a common-mode current through the sampling capacitors that only the tap's leg turned into a voltage were still settling when zero released. With that fixed on commit 32c0722, k unchanged, the channel bench calibrates within one code of the DC search, and the two slow_cold crossings went from 6 and 4 LSB to 1 and 1, with fs, sf and both tt crossings unchanged. slow_bcs went from 3 to 11 LSB: its calibration now reaches code 31, where the DC search on the replica's gain (0.922 at the least-ripple code against k = 1.018, peaking at 0.985 near the top) always ends, and it uses 30.3 mW there. The 3 LSB of b2eaa0c was the transient's error landing the search at 23, as it did at every ss corner, and not a property of the trim. fast_hot went from 5 to 4 LSB (19 against 15).

## Attempt 5: the followers' bias held against the supply

The crossings of 1.08 and 1.32 V that the configuration lacked (commit 2ceac3b) calibrated 16 against a least-ripple code of 21 at ss, worst-case passives, 1.32 V and −40 °C, 15 against 19 at the same corner and 85 °C, and 21 against 16 at ff, best-case passives, 1.08 V and −40 °C (`signoff sim signoff/crossings.toml channel`, extracted core). The replica's gain at the least-ripple code rose by about 0.1 from 1.08 to 1.32 V at every process, because the followers' current rose 17% with the supply (doc/failures.md). The beta multiplier got an NMOS cascode on its wide device and 3 µm PMOS, and an amplifier held the reference follower unit's drain at ivb through 19 kΩ. A DC model of the search on Magic's netlist (the replica's step gain at every code with the replica servo held as after tick 6, against the divider's tap; a scratch script, not kept) still predicted code errors of 3 to 4 LSB at some of the twenty cases, because the passives' term now showed, and the channel's operating point failed to converge at slow_cold with the 3 µm PMOS.

## Attempt 6: the divider follows the passives' corner

With the supply term gone, the least-ripple point needs about 7% more replica gain at worst-case passives and 9% less at best-case than at typical, because R1·Cd sets its time constant and the replica sees R1 at DC only (Analysis, below). Part of the divider's tap leg became rhigh, whose sheet resistance spreads about 25% with the passives' corner against rppd's 10%, and part rsil, which with rhigh's negative temperature coefficient sets k's slope over temperature. The first fit of the two shares, with the follower feed changed to follow, gave at most 2 LSB in the same DC model; it was not run on the channel bench, because the next attempt fitted the shares again with the feed's ratio.

## Attempt 7: a lower follower feed

A feed of 7/4 of the core with 55% rsil and 32% rhigh in the tap leg gave code errors of 1 at tt and 0 at slow and fast on the channel bench (extracted core). Its followers' current at slow and slow_cold was below the current that the supply-dependent bias had given there, on which the noise row at slow has its margin, so it was not kept.

## Attempt 8: follower feed 11/6, 47% rsil and 40% rhigh

The feed is 11/6 of the core, which with the amplifier's offset across its resistor puts the followers' current at slow and slow_cold where the supply-dependent bias had it. The tap leg is 47% rsil and 40% rhigh besides rppd, and kratio is 0.9446. The PMOS of the beta multiplier stayed at 1 µm and the amplifier's resistor went to 4.7 kΩ, because the operating point at ss, worst-case passives, −40 °C and 1.32 V failed to converge at code 31 with 19 kΩ (doc/failures.md). `signoff sim signoff/crossings.toml channel --corner X` on commit 561b978 (extracted core) then gave code errors of at most 2 LSB at every crossing it finished: fs 2 (17 against 15), slow_bcs 2 (17 against 19), sf, slow_1v32, fast_hot, fast_hot_1v32, tt_1v32_hot, tt_l090, tt_l110, slow_cold_l090 and slow_cold_l110 1, and tt_1v08_cold, tt_1v08_hot and fast_1v08 0; tt and slow calibrated at their least-ripple codes (15 and 25, on the same design with the mute of the next issue). Two things were still wrong. slow_cold with 1.1 L calibrated to 27 against 26, where its delay deviation was 15.16%, over the 15% that it met before (14.92% on e07e427, code 28 against 27): the range had moved by about 1.2 codes with the reference's core current, and the calibration's quantisation now fell the other way. At ss, −40 °C and 1.32 V the 32-code deck stopped at code 31, where ngspice's transient operating point failed with a timestep too small (doc/failures.md).

## Attempt 9: k's slope set at 85 °C

The data of attempt 8 show the calibrated code a code below the least-ripple code at most 85 °C cases and at or above it at −40 °C, so the rsil share went to 50.3% and kratio to 0.9386: k is unchanged at 85 °C with worst-case passives, 0.6% lower at 27 °C and 1.2 to 1.5% lower at −40 °C, a rise of about 6% from −40 to 85 °C. The model bench's DC search at slow_cold put the crossing 0.18 code above code 26, and the transient lands about one code above the DC search, so a drop of about half a code at −40 °C moves slow_cold and both its L crossings to code 26. The operating points' fallback got a 2 µs supply ramp, with which it finishes at every code at ss, −40 °C and 1.32 V. `signoff sim` of the channel bench at each case on commits ed9fe47 to 64f9176 (extracted core) gave: tt 15 against 15, slow_cold 26 against 27, fast 7 against 8, slow_cold with 0.9 L 26 against 28 (2 LSB), with 1.1 L 26 against 26 (13.76% of deviation), ss at 1.32 V and −40 °C 17 against 19 (2 LSB), tt at −40 °C 21 against 21 (1.08 V) and 14 against 15 (1.32 V), fast_1v08 14 against 15, fs 16 against 15, sf 15 against 16, slow_bcs 17 against 19 (2 LSB), and tt with 0.9 and 1.1 L 15 against 16 and 15 against 14. The 85 °C cases were not run again, because k there is unchanged to 0.3%. The CI run of a7d3bb1 holds the whole configuration on the same design (doc/crossings.md).

## Analysis

The least-ripple point moves with three things that the DC replica reads differently. The supply moved the followers' current, which moves the point faster than the replica's gain; holding that current against the supply removed the term (attempt 5). The passives' corner moves R1·Cd, which sets the drain's time constant, while the replica sees R1 at DC only; the divider's rhigh share, whose sheet resistance spreads more than rppd's, now follows that term (attempt 6). The temperature moves both, and the rsil and rhigh shares together set k's slope. What stays outside the divider is what no resistor follows: the PMOS followers' speed separates fs and sf, and the inductor's spread (0.9 and 1.1 L) moves the least-ripple point by one code either way at every process, so the calibrated code sits between the two.
