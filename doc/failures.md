# Design failures

Each entry is a failure met while the channel was designed and its core drawn, with its cause and its fix. Figures up to the core wiring entries are from schematic simulations, and the last two are from the drawn core.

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

## Metal estimates moved the least-ripple code

The per-node metal estimates on g1, g2, d1 and out (100 fF on each gate node, 60 fF more on each drain) moved the tt least-ripple code from 12 to 20 with L = 0.25 nH, and the gain rose 2.8 dB towards 3 GHz. L was re-centred at 0.4 nH, which is off the core and costs no power.

## Flat response at the lowest codes

With a DAC fixed part of one unit, code 1 at the sf crossing left the cells nearly off, and the gain was flat at −26 dB. The least-ripple search took that for the minimum. The fixed part is now 8 units, so the codes span 8 to 101 units.

## vb low from the stack sink's reference feed

The reference feed of each stack sink ran at a VSD 0.5 V longer than the stack's PMOS diode, so its short-channel device gave 7% more current, vb sat 6 mV low and R1 carried 0.29 mA. A diode at the followers' current density now sits above each sink.

## Weaker followers raised the noise

139 follower units with L = 0.5 nH gave 4.60 nV/rtHz at the slow corner. The followers trade noise against delay deviation, so they were kept at 167 units.

## Too little offset-stored gain

The first two gain stages ahead of the comparator (21 and 42 kΩ loads, inputs held at 0.2·vdd) reached a gain of only 17.6, because each coupling capacitor lost 25 to 35% of the signal to the next stage's input and the load drop was limited to 0.37 V. The offset sigma stayed at 0.19 mV. Three stages, inputs held at 0.35·vdd and smaller input pairs on the second and third stages gave a gain of 187 at tt.

## Common-mode step read as an offset

The 45 mV step reaches both inputs of the first gain stage, and the stage's stored imbalance turned it into a differential error of up to 0.24 mV in one mismatch sample. The first stage now has 16 µm² inputs and a 1 µm tail.

## Search state lost in the offset search

The comparator offset search in ngspice lost its bisection state, because `destroy all` removes the vectors made after a transient. The state is kept in shell variables.

## Core wiring broke LVS

Drawing the core met these faults, each found by LVS and mended in the layout script: the three vdd rails were joined only through the wells, a replica rail strap lay on a vss strap, the replica gate link crossed a tie stack on Metal4, the vb line and a Metal4 vertical ran through the DAC's track channel, and a bias strap sat in a switch's drop zone.

## Gate wiring above its estimate

With six straps on each 5 µm finger, g1 carried 237 fF of wiring and out 100 fF. Two straps per finger and sparse columns brought them to 189 fF and 80 fF, still above the 100 fF estimate of each gate node. The least-ripple codes moved down by 1 to 3 codes on the extracted core, and k was taken again from sweeps of the extracted core.

## Finger-by-finger netlist ten times slower

Magic extracts each finger of a multi-finger transistor as a device of its own, so the core's netlist holds 1,270 transistors, and one calibration transient took over 15 minutes at tt. The parallel fingers are merged into one device each with ng set (quedal/fingers.py), as the schematic writes them, and the wiring capacitance is kept whole. The kit's models give a finger-by-finger device about 36% more gate-drain capacitance than the same fingers under ng, so the finger-by-finger netlist read 102 ps at 1 GHz at tt against 87 ps merged, on the first drawn core. Since then the merged form serves only the calibration transient, whose operating point it shares, and every extracted row is judged on Magic's netlist as extracted (the least-ripple code entry below).

## Model read the drawn ends of a transistor

The first cut of the channel model took each transistor's drain and source as Magic wrote them. Magic names the two ends of a drawn device in either order (the first follower came out with its drain on g1), while the kit's model reports gm, gds and the intrinsic capacitances for the ends as the bias orders them. The model's parameter reader now orders the ends by their operating-point voltages, and keeps the junction capacitances with the ends as drawn.

## Delay deviation margin on the drawn core

With L = 0.4 nH the extracted core's delay deviation reached 13.2% at slow_cold, 1.8 points below the 15% row, and 16.8% over 0.3 to 4 GHz. The crossings showed the deviation falling with L (11.7% at slow_cold with 0.36 nH), because a smaller L leaves less of the peaking that lifts the delay towards 3 GHz. L was cut to 0.36 nH. The least-ripple codes then rose by about one code while the DC replica's codes stayed, and the fast corner landed two codes low, so k was raised from 1.085 to 1.10.

## Model gain high near 3 GHz

The first channel model took the loads' gate line (vbp) as AC ground. Its delay at 2 GHz agreed within 1.7% at every corner, but its gain read about 0.3 dB high near 3 GHz at tt, and in the model records of commit 960728f its least-ripple codes lay 2 to 5 codes below the netlist's (6, 10, 14 and 3 against 8, 13, 19 and 6). Both drains reach vbp through the loads' gate-drain capacitance, and the 1.4 pF decoupling capacitor leaves about 30 Ω there at 3 GHz, so the loads feed part of the drain signal back. The model now carries vbp as a node with the DAC's diode, its decoupling and the loads' transconductance, and its ripple at tt reads 0.13 dB against 0.12 dB from the netlist.

## Least-ripple code off the top of the range on Magic's netlist

The channel had been signed off on the merged netlist. On Magic's netlist as extracted, finger by finger, the least-ripple code moved from 9 to 17 at tt and to 31, the end of the range, at slow_cold (calibration sweeps of the extracted core with L = 0.36 nH). Each finger carries its own overlap capacitance, about 37% more gate-drain capacitance than the same fingers under ng, and the extra roll-off at 3 GHz had to be made up by more peaking from a larger gm1. The largest single load on a drain was the next follower's input through Cc, because the 600 µm follower's gate-drain capacitance goes to ground. Scratch netlists with fingers removed showed that halving the follower brought the tt code to 3, while 20% less M1 or 28% less load moved it by 5 codes or less. The followers now have 80 fingers (400 µm), the replica's follower 20 and the vb and vbr stacks' diodes 8, so the stacks keep the followers' current density.

## Ripple least at code 31 at slow

With the 80-finger followers and L = 0.36 nH the ripple at slow fell to 0.12 dB near code 21, rose, and fell again to 0.10 dB at code 31. Above about 7 mA at 1.08 V and 85 °C the loads leave saturation (vsd 0.36 V against a vdsat of 0.37 V at code 31, operating point of the schematic), and the gain falls evenly at every frequency. L went to 0.47 nH, which gives the same flatness at less current, and the DAC's reference current went from 10 to 8 µA, so one unit is 1.0 µA and code 31 stays below that current at slow. The least-ripple codes then lie between 7 (fast) and 23 (slow_cold).

## Replica gain at the least-ripple code moved with temperature

With a fixed divider ratio no k put the calibrated code within 2 LSB at both slow and slow_cold. The replica gain at the least-ripple code was 1.009 at slow (85 °C) and 0.970 at slow_cold (−40 °C), while one code moves it by only 0.010 to 0.011 at those corners (operating-point sweeps of the replica at every code). The tap leg of the divider is now 89% rppd and 11% rsil. rsil's 3100 ppm/K against rppd's 170 ppm/K gives k a slope of about 320 ppm/K, and k reads 0.994 at tt, 1.016 at slow, 0.976 at slow_cold and 0.970 at fast (a divider deck at each corner).

## Comparator offset row blind to the comparator

The comparator offset row read the residual offset of the offset-stored chain, about 33 µV σ, in which the comparator's own offset is divided by about 40 dB of stored gain. Measured alone at its own inputs, the comparator gave 2.6 mV σ over 20 samples (worst 5.1 mV), because both the preamplifier pair and the StrongARM pair were 2 µm² (about 2.4 mV σ each at its own gates). The model bench now finds the comparator's offset alone, behind the last gain stage's loads and coupling capacitors, and keeps the chain's residual as a figure of its own for the trim search. The preamplifier pair is 8 µm² and the StrongARM pair 4 µm², sized from the kit's 2.2 mV·µm for one device, with the kick capacitors doubled.

## Model parameters on a finger-by-finger netlist

The model's parameter reader expected one device for each follower, M1 and load, as the merged netlist has them, and stopped on Magic's netlist with "80 devices found for the follower of stage 1". It now sums gm, gds and noise over the fingers of each transistor, and the capacitances were already summed by node pair.

## Servo pair held off balance by its own output

The first servos used a plain five-transistor OTA whose output drove the servo's output device. With the kit's long devices the OTA's gain is only about 30, and the output device's gate sat 0.2 V from the mirror's diode, so the pair settled 7 mV off balance and R1 kept 70 µA at tt in both cells (operating point of the schematic at code 10). Each output device is now sized so that its gate sits near the mirror's diode at its nominal current (15/0.5 µm with 20 kΩ of degeneration in the cells' servos, 24/0.5 µm in the replica's), which leaves 0.5 to 4 mV over the corners.

## Hold switch near its threshold at slow_cold

The replica servo's hold switch was first a single PMOS of 0.5/0.13 µm. Its source sits near 0.55 V, and at 1.08 V and −40 °C, with its well on vdd, it is close to its threshold, so its resistance put a pole into the servo's loop. The loop crossed unity at 1.5 MHz at slow_cold against 12 MHz at tt (loop bench on the schematic). A transmission gate of a 2 µm PMOS and a 1 µm NMOS with its own inverter took slow_cold to 6 MHz, and a wider tail to 11 MHz at its calibrated code.

## Second operating point of the vbr sink

To speed up vbr after a code change, the vbr sink amplifier's tail was raised from 8 to 32 µA. vbr settled no faster, because the slow part is the DAC's vbp line, and the stepped operating point of the model bench then found a second state with about 160 µA more in the sink and vbr 50 mV lower, so the replica's step read negative above code 5. The tail is back at 8 µA.

## Replica servo tracking at every bit

The replica's servo first tracked while zero was high in every bit and held from tick 6, as planned. After each code change the vbr stack and the DAC's vbp line settle for about 50 ns, the servo followed that transient, and it held a level that no longer fitted once they had settled. On Magic's netlist as extracted the calibration ended at code 5 at tt and 31 at slow_cold, against least-ripple codes of 9 and 22, while the model's search on the same netlist gave 10 and 27. The stack's offset that the servo removes is a voltage, and a current into vbr trims it by a voltage, so one correction serves every code while the stack follows the code. The logic now lets the servo track through reset and the first bit's code-settling phase, and holds it from that bit's tick 6 to the end of the search. The same benches then gave codes 11 and 23.

## Offset deck stopped on one mismatch sample

With the vbr stack drawn one instance a finger, sample 2 of the model bench at tt stopped in the offset deck's bracketing trial (4 mV) with a timestep too small inside the buffer of zero, about 2 ns after the replica step, while the gain stages slewed. The bisection's transients now step at most 100 ps instead of 250 ps. The same deck then ran all twelve trials, and the eleven that had run before gave the same differences within 0.1 µV (`ngspice -b offset.sp` on the sample's own netlist, both step limits).

## Mismatch budget off centre by the kit's resistor mismatch

The mismatch budget held every group but one at nominal by giving its devices mm_ok=0 in the kit's mismatch libraries. Its trim error then read −1.33 LSB at tt for every group whose devices move nothing (the comparator's, for one), while the model bench at nominal reads −0.03 LSB. The kit's resistor models in the mismatch libraries switch their manual mismatch on and draw the number of standard deviations as gauss(1, 1, 1), and mm_ok=0 leaves it at 1, so every rppd, rsil and rhigh sits one standard deviation of its own mismatch high (R1's unit of 4/1.3 µm by 0.68%, a 0.5/10 µm rppd by 0.19%, a 0.5/2 µm rsil by 0.32% and a 0.5/6 µm rhigh by 2.3%, from an operating point of each against res_typ). The MOS and MIM models return their nominal values with mm_ok=0. The same offset is in every mismatch sample that the kit's libraries draw, the sign-off's own included, because a drawn sample has a mean of one standard deviation, not zero. On the tt netlist the shift moves the replica's crossing down by 0.28 codes and the cells' least-ripple point up by about 0.35 codes. The budget's figures are read as spreads about that offset, and the offset is given beside them.

## Replica step gain after the hold

The plan's budget allows the replica servo's hold 0.1 LSB at the comparator. The loop bench compares the replica's step gain at the strobe, after a real hold at tick 6, with its gain for an ideal hold, and reads 0.26 LSB at tt, 0.44 at slow, 0.50 at slow_cold and 0.10 at fast (sign-off run of 5e901d7). The loop bench on the schematic at tt gave 0.256 LSB with the 2/1 µm transmission gate, 0.290 with a 3 µm NMOS and 0.266 with both devices halved, so the charge of the switch is not the cause. In the bench's waveform the hold itself moves rstep by 0.11 mV, while after the step rstep still falls by 0.5 mV in the 15 ns before the strobe and d_r follows it late. vbr is still settling after the step when the servo no longer holds it, and the transient calibration, which sees this, lands up to one code above the model's DC search at tt and slow. No fix is in yet, and the figure is in signoff/pending.

## Trim DAC settling too slowly

The first exponential DAC built each mirror of w=2u l=4u units (w=6u l=4u in bit 4), for 1% ratio matching. A DC sweep of its law was right, but a transient of the DAC alone at slow_cold with the loads on vbp took 114 ns to settle to 1% after the step from code 15 to 16, and 58 to 71 ns after others, against the 70 ns of code settling in each bit. Units of w=1u l=2u in bits 1 to 3 and w=3u l=2u in bit 4 settle in 16 to 42 ns (same transient), with each ratio within about 2% of its 6.5 to 7% step. The calibrated code at slow_cold did not move with the faster DAC (next section).

## Range top where the tilt turns back

The first placement of the exponential law spanned about 21 to 175 µA of master current at tt. 32-code sweeps of Magic's netlist with that DAC's schematic in place showed the in-band tilt rising with the code up to about 9 mA a cell and falling again above it, with the replica's gain peaking at the same point, so slow and slow_bcs showed a second ripple minimum near the top of the range (slow: 0.16 dB at codes 16 and 27). The law was moved down by a factor of 0.65 and then up by one code, to about 16 to 125 µA at tt, so that the top code lies near that current at 85 °C and 1.08 V while the slow_cold crossing with 0.9 L keeps its zero-tilt code two codes inside the range.

## Calibrated code below the least-ripple code at the slow corners

With the select's loads on cell 2's drain and the exponential DAC, the channel bench at slow and slow_cold calibrated to code 23 against least-ripple codes of 26 and 28, although the model bench's DC search on the same netlist gave 26 and 28 (`signoff sim signoff/quedal.toml channel` and `model --samples 0`, commit a8ffab3 and its parent). Every run failed at the trial of code 24. Four changes did not move it: a smaller vbr decoupling capacitor (1 and 0.5 pF against 2 pF), 50 and 20 fF of compensation on the vbr sink's gate against 150 fF, a DAC four times faster in its mirror units, and the divider at half its resistance with twice the ladder current.

Cause. The comparison reads the replica's drain step against the tap's step from the instant that zero releases the sampling capacitors. The code step from 16 to 24 lifts vbr by 30 mV, and three things were still settling 70 ns later, when zero released (calibration transients of the merged netlist at slow and slow_cold with the inner nodes written out, scratch runs not kept):
- vbr itself. Its sink loop took 61 ns (10 to 90%) to settle a current step into vbr at slow_cold, because its amplifier ran on 8 µA against 1.1 pF of sink gate. A vbr drift of δ during the 30 ns window moves d_r by −A·δ and the tap by +δ, so it reads as (1 + A)·δ, against 0.3 to 0.5 mV of comparator input per LSB at the slow corners. The compensation capacitor was not what set the loop, which is why the smaller ones did nothing.
- the reference. The fixed shares of the vb and vbr sinks, 1.9 pF of w=0.7u l=2u units on nbias, sit in deep triode at 30 mV of drain, where half the gate couples to the drain. The code step kicked nbias by 5 mV, and the reference took about 200 ns to recover, dragging vbp, vbpf and d_r with it (a code-step transient with nbias buffered for the fixed shares settled within 90 ns).
- vcm. The code step moves d_r and the tap by 30 to 40 mV while zero holds the capacitors' far plates on vcm, so about 0.15 pC goes into vcm, which settles for tens of ns through its divider, and in_p and in_n behind their 0.5 µm switches lag it with a 25 ns time constant. The current that this draws through the 2 pF capacitor drops across the tap leg's 3.8 kΩ, but not across d_r, which is a low-impedance node. When zero releases, the current stops, and the tap jumps by 1.3 to 1.8 mV, which the search reads as a replica gain above k.

Fix. The fixed shares are short units (w=0.7u l=0.4u, one for the five long units of each reference pair), which carry the same current in a sixteenth of the gate. The vbr sink pair is short too (l=0.13u at the same w/l, a sixteenth of its gate), so its loop settles a current step into vbr in 2.7 ns at slow_cold on the same 8 µA amplifier. The input switches of the sampling network are 4 µm wide, and d_r reaches its capacitor through a copy of the tap leg's resistance, so that a common-mode current through both capacitors drops alike on both sides. An ideal vcm behind 1 kΩ, a logic that drops the step one cycle before zero rises, and a vcm divider at a quarter of its resistance were tried on the way and left out: the first showed the cause, the other two did not move the code. Calibration transients of the merged netlist then gave codes 18, 25, 28 and 12 at tt, slow, slow_cold and fast against least-ripple codes of 17, 26, 28 and 12.

## Second operating point of the vbr sink, again

The first fix of the calibration transient (commit 32c0722) sped the vbr sink loop with a 32 µA amplifier on the long sink pair, which settled the step in 17 ns, and every single-bench run at the four corners passed. The CI run of e07e427 then stopped in the model bench at slow_cold: one of its stepped operating points found the second state of the section above, with the replica's step reading −944 mV at code 15. That section had already named the 32 µA tail as its cause, and this record was not read before the change. A 16 µA tail found the same state at code 8 (`signoff sim signoff/quedal.toml model --corner slow_cold --samples 0` on a scratch copy). The amplifier is back at 8 µA, and the loop is fast because the sink pair's gate is sixteen times smaller: the same model bench then gave a code error of 1 LSB and no second state.

## Replica servo without loop gain at fs with the short vbr sink pair

The CI run of 87f4fbf, the first whole run with the short vbr sink pair of af0aee6, stopped the loop bench at the fs crossing: the replica servo's return ratio there is 0.028 at DC, so it never crosses unity, while the cells' servos read 21 in the same run. On e07e427, with the long pair on a 32 µA amplifier, the same loop had 84° of margin at fs. fs also calibrated to code 19 against a least-ripple code of 16 (3 LSB, against 2 on e07e427). The four sign-off corners and the other crossings were not affected in that run (replica servo 82 to 100° where the bench printed it). An operating point of the channel at code 18 with the replica servo tracking (merged netlist, scratch deck, not kept) shows the cause: with the short pair the vbr sink loop no longer holds vbr at vbr_ref. vbr sits at 41 mV against 81 mV at fs and at 96 mV against 137 mV at tt, where the long pair holds them within 2.5 mV (30 against 33 mV at fs, 95.1 against 94.6 mV at tt). The sink then does not copy the reference pair's current, and the replica servo takes up the difference: its held node sits at 0.99 V at fs against 0.67 V with the long pair, at the end of its range, so its loop gain falls to nothing. Why the loop stops regulating with the short pair was not worked out; the sink's gate drives both a path that raises vbr_ref's pull and one that lowers vbr, and the short devices change their balance. The fix is open, and it stands in signoff/pending.

## Followers' current rose with the supply

The crossings of 1.08 and 1.32 V that signoff/crossings.toml lacked calibrated 4 to 5 codes from the least-ripple code: 16 against 21 at ss, worst-case passives, 1.32 V and −40 °C, 15 against 19 at the same corner at 85 °C, and 21 against 16 at ff, best-case passives, 1.08 V and −40 °C (`signoff sim signoff/crossings.toml channel` on commit 2ceac3b, extracted core). The replica's step gain at the least-ripple code rose by about 0.1 from 1.08 to 1.32 V at every process, and the sign-off corners hid it, because they pair slow transistors with 1.08 V and fast ones with 1.32 V. Cause: the followers' current rose 17% over that range. The beta multiplier's wide NMOS had its drain a PMOS vsg below vdd, and the kit's NMOS output conductance hardly falls with length (+12%), and the vbpf diode sat a vsg below vdd while the followers' current sources have their drains at the cells' gate level (+4%). With the followers' current held at its 1.2 V value, the supply term of the replica's gain at the least-ripple code fell from 0.105 to 0.013 (a DC model of the search on Magic's netlist at tt and −40 °C, scratch decks not kept). Fix: an NMOS cascode on the wide device, and an amplifier that holds the reference follower unit's drain at ivb, the vb stack's top, which sits at the cells' gate level. The followers' current now rises about 5% from 1.08 to 1.32 V. With the supply term gone, the passives' term showed (the least-ripple point needs about 7% more replica gain at worst-case passives and 9% less at best-case), so the divider's tap leg is now 47% rsil and 40% rhigh besides rppd, and k is 0.9446 (doc/attempts/crossing_trim_code.md).

## Operating point lost at ss, −40 °C and 1.32 V

With the follower bias amplifier, the channel's operating point at ss, worst-case passives, −40 °C and 1.32 V failed at code 31 with a 19 kΩ resistor between the reference unit's drain and ivb, and with a 3 µm PMOS in the beta multiplier it failed at slow_cold as well. The PMOS stayed at 1 µm and the resistor went to 4.7 kΩ. The operating points at the top codes of that crossing (29 to 31, and some below) still fail gmin and source stepping and fall back to ngspice's transient operating point, a 10 µs run that settles every loop of the channel, so their figures stand, but the 32-code deck of the channel bench there takes about twice as long. Scratch decks of codes 29 to 31 at that corner (op only, not kept) name the two parts that cause it: with the core's cascode taken out and the amplifier's second input moved from ivb to ivbr, so that the 4.7 kΩ no longer feeds that input, every point converged by gmin stepping; with either change alone, or with a resistor-fed cascode bias, a seeded nodeset, a larger iteration count or more stepping, they did not. Neither change is in, because each undoes half of the supply fix (the entry above); the benches' time-outs were raised to hang guards instead. The channel and loop decks seed the vb and vbr stacks near their levels with a nodeset (quedal.bench.STACK_NODESET), which only starts the iterations.

## Bias loop opened where part of it stayed closed

The loop bench first opened the follower bias loop at the amplifier's sense input and read a return ratio of −183 at DC at fast, with a phase margin of 82° from a formula that takes the feedback as negative at DC. The amplifier's second input, ivb, also follows the reference unit's drain through the 4.7 kΩ resistor, so a second loop of gain about 1.1 stayed closed inside the break and turned the reading's sign. The amplifier's output is now a port, bias_drive, which the channel joins to vbpf, and the bench opens the loop there, where every path passes: a DC loop gain of 19.9 and 91° at tt.

## Settling after done started from the wrong state

The channel bench takes the settling after done from a transient that starts with the followers' gates and the cells' servos at their levels at done, held by .ic. At slow_cold the stacks' nodeset made that run's operating point fail and fall back to ngspice's transient operating point, which does not hold an .ic, so the run started settled and read 0.04 µs. The settling run now has no nodeset, and the bench fails unless the run starts the followers' gates within 1 mV of their levels at done.

## Mute held the follower's gate at vb

The power-up mute closed a 40 µm switch from FOL1's gate to vb. vb is no AC ground, only the vb stack's diode and its wire, so it followed the gate at most of the pin's voltage, and the mute lowered the gain from the source to out by only 1.05 dB at its weakest frequency of 0.3 to 3 GHz at tt (the channel bench's mute row, `signoff sim signoff/quedal.toml channel --corner tt` on commit b7e7586, extracted core). The switch also held servo 1's gate end away from its servo for the whole search, so the servos were far from settled when the mute let go at done. Fix: the mute is a 240/0.13 µm NMOS from the in pin to vss, about 3.6 Ω at ss, 1.08 V and 85 °C against the pin's 25 Ω, and FOL1's gate stays on its servo while muted. The same bench now reads 20.3 dB at tt, 18.1 dB at slow, 19.5 dB at slow_cold and 21.7 dB at fast (CI run of a7d3bb1). Off, the switch puts about 0.15 pF on the pin, which the gain taken from the pin does not see.

## A second state in one mismatch sample's stepped operating points

In `signoff sim signoff/quedal.toml model --corner tt` on commit ed9fe47, sample 5's stepped operating points at codes 1, 3, 15 and 18 put rstep at 0.79 to 1.07 V and the tap near 0.75 to 1.04 V with the step on, where every other code and sample had them near 0.1 V; its search then ended at code 1, 14 LSB from its least-ripple code. The CI run of 87f4fbf, before the follower bias amplifier and the divider's new shares, showed no such state in its 20 samples. Which change brought it was not worked out, and no channel-bench calibration transient has shown it; it stands with trim_mismatch in signoff/pending.

A faster model bench that took the step-off and step-on levels from one two-point dc sweep of the step, whose second point starts from the first, read the same levels as the two operating points at tt to six digits, but moved the state: in `signoff sim signoff/quedal.toml model --corner tt --samples 20` on a scratch copy of 8590ac2, sample 5 read 1 LSB and sample 18 read 16 LSB, with rstep at 0.79 to 0.99 V at step on from code 20 up and at step off at code 7. A sweep in 50 mV steps found the same: the buffer's output jumps from 0.01 to 1.2 V between 0.60 and 0.65 V of its input, no continuation follows it, and ngspice's whole operating-point search from scratch lands in the second state. So the state is reached by the solver's path and not only by the sample, and a DC bench cannot tell which state the circuit enters from the held one. The sweep is left out, and the bench keeps its two operating points.
