# Design notes

Each note is a failure met while building the first closed loop, with its cause and the fix that was made.

## Operating point of the core does not converge

The DC operating point of the whole core ended in NaN on every node. The TSPC flip-flops of both dividers have dynamic nodes with no DC path while the clock is static, and gmin and source stepping could not settle them. A 1 TΩ shunt on every node helped at some corners but not at ff and -40 °C. Every transient of the core now starts from zero state (`uic`), with only ring0 and ring1 given initial values, and the header charges vddr in the first few hundred picoseconds.

## Loop locked at the weak crossing

ring1 and ring2 cross twice a period, once near three quarters of vddr (ring1 rising) and once near a quarter (ring1 falling). The first closed loop locked at the upper crossing, where the injection switch has only about 0.25 V of gate drive, and the phase error shrank by only 30 % a cycle. The loop now locks at the lower crossing, where the switch has about 0.58 V of drive. The injection bench measures a correction slope near 0.75 there, and the integrator's polarity was turned round to match (a high sample now raises the code).

## DAC segment boundaries went negative at small header drop

The binary bits were first drawn as single devices of 4, 2 and 1 fins and long single-fin devices. At a 60 mV drop their sum came to 64 LSB or more, so the code step from 64k−1 to 64k fell below zero. The short-channel conductance of a multi-fin device does not scale with the fin count in the same way as eight single-fin devices, and it changes with the drain voltage. Bits 5 to 3 are now made of the unit's own single-fin devices (four, two and one), and bits 2 to 0 of long devices sized from DC currents, so the bits sum to 63.0 LSB within 0.15 LSB from 0.57 to 0.64 V.

## DC operating points gave 10^24 A

A chain of `alter` and `op` steps across DAC codes gave one garbage current with no warning. Each boundary is now a DC sweep of the held vddr over two points, which continues from the previous solution, and any current outside 0 to 20 mA fails the bench.

## Reference source overlapped its own edges

The early reference edge that loads the preset into the logic kept the normal 2 ns high time, so the first timed edge fell inside it and the source's time points went backwards. ngspice only warned. The early pulse is now 0.3 ns long, and the pre-run and the closed run share it.

## Flop null far from the injection's zero

The injection bench put the flop's sign change 12.5 ps after the correction's zero, against a budget of 1.5 ps. In the closed loop the sample then read low at the lock point every cycle, so the integrator walked the code down one LSB every 16 cycles, and a hold window held a code step of about 1.1 ps at the output. The flop's aperture on the running ring, whose pair the injection is already pulling together, comes later than on a static crossing. The inject branch now carries 56 fins of gate load at twice minimum length, which delays the pulse about 7 ps against the strobe. The injection bench then puts the flop's null 0.6 ps from the correction's zero at typical.

## XSPICE bridge thresholds counted clock edges twice

With a gap between the adc_bridge's low and high thresholds, a slow reference edge passed through the unknown state, and the Verilog clock saw 0 to x to 1 as two rising edges. The integrator moved twice as fast. Both thresholds are now vdd/2.

## Missing co-simulation image hung ngspice

When the compiled logic image was missing, d_cosim either hung or finished with its outputs stuck at zero and no error. Every bench now checks the log for the bridge's own messages and runs ngspice under a time-out.

## Feedback divider counted 20 at N = 16

The swallow input rises right after the clock edge and coupled onto a held latch node through a series device that could not conduct. The static ratio device now sits next to the latch node, in the fifth cell's gate too.

## Feedback divider miscounted at ss with doubled wire load

In cell 0 the three-high PMOS stack could not charge its latch node within the clock's low phase, so the cell divided by 3 every cycle (24 at N = 17). Cell 0's stacks and evaluate devices are now 2 fins, and the divider counts up to 13.5 GHz there.

## Steps too small with a large step cap

ngspice stopped with a time step too small whenever the step cap was 5 ps or more on this kit, even in runs at 3 GHz. Every bench caps the step at 2.5 ps or less.

## Post-divider duty followed vddr

With one vddr inverter ahead of a vdd inverter, the duty moved by about 4 % between vddr of 0.5 and 0.65 V and sat 2 % high at ss. The vdd inverter's trip point is fixed in vdd while its input is centred at vddr/2, and the odd number of inversions let the skews add. A second vddr stage makes the count even and sharpens the edges.

## Output buffer too weak for 50 fF

The buffer's duty moved 1.5 % at ss for a 2-fin change in its last stage, because its edges into 50 fF were slow. The last stage is now two 32/30-fin devices behind a 24/22-fin pre-driver.

## Flop threshold followed its last decision

The SR latch's NAND gates hung directly on the StrongARM's outputs, and their load depended on the latch state, which pulled the threshold by more than 3 mV towards the previous decision. Inverters on vddr now buffer both outputs.

## Strobe as short as the injection pulse

A 14 ps strobe precharged the StrongARM before it had decided, so even 20 mV inputs were lost. The strobe is now stretched by a self-timed release and stays high for 60 to 140 ps.

## Floating plates in the width select

Switched capacitors with floating plates made the operating point singular and gave the first pulse after a bit change the wrong width. The width loads are now gate capacitors whose source and drain sit on the inverted width bit, so no node floats.

## NMOS flop pair made no decision at the lock crossing

The lock crossing sits near 0.15 V, where an NMOS input pair is off. The StrongARM now has a PMOS input pair on vddr.

## Injection switch driven too slowly

4-fin drivers into the 48-fin switch gate shrank the narrowest pulse to 10 ps. The inject and strobe drivers are now 12 fins, with a 34-fin dummy gate on strobe to match the loads.

## One code step broke the hold at the middle pulse width

With the pulse width at setting 01 the loop locked, but in a noiseless run the flop reads the same sign every cycle until the code crosses the balance point, so the code steps once in about every 16 cycles. Each step moved the output about 1.05 ps, and the hold window read 1.054 ps against 1.0 ps. The loop now runs at setting 11, the widest pulse, where the stronger correction leaves 0.92 ps for the same single step. The margin is thin, and a stronger switch or a finer LSB at 8 GHz is the next fix.

## Acquisition before tracking

Started from a preset a few LSB off the balance point, the integrator at 1/16 LSB a cycle was still walking the code through the hold window. The integrator now takes whole-LSB steps for its first 8 cycles after reset, as acquisition does in the plan, and tracks at the fractional gain after that.

## Inject trim chosen on an unsettled core

Probed on a settled core, the flop's null sat 4.7 ps (ff) to 6.6 ps (ss) late of the injection's zero with the 56-fin trim on inject_b, and the locked loop balanced with a walk of 7.8 ps a cycle (spur -24.1 dBc). The trim had been set from a bench that probed 0.7 ns after a `uic` start, while the header was still charging vddr. Every injection run now free-runs until vddr is within 1 mV of its final value and prints it, and the trim is 147 fins, set against the settled null at ff, tt and ss.

## Pulse train and steady lock disagreed on the null

A fast train of single pulses read the null 2.6 ps earlier than steady lock at 250 MHz. The flop's tail and input sides floated between decisions (about 110 mV after a 4 ns rest, 200 mV after 375 ps), and the 1-fin keeper left strobe_b 23 mV low, so the decision depended on the time since the last edge. Three devices now clear those nodes during reset and the keeper is 3 fins, and the two measurements agree within 0.2 ps.

## Narrow pulse widths lost their correction

With the 147-fin trim on inject_b, widths 00 and 01 barely open the switch (no stable zero at 00, slopes near 0.2 at 01) and width 10 sits 2.6 ps off. The trim slows the edge of inject_b. Width 11 stays the operating width, and a delay stage in place of the trim load is the fix that is still open.

## Null moves with N

At N = 24 the null sits 1.7 ps early of the zero single-pulse and 2.6 ps in steady lock, and 1.7 ps at N = 16. The heavier bands that reach 4 to 6 GHz give slower ring edges, which move the flop's aperture against a trim set at N = 32. A strobe delay calibrated by the logic is the fix that is still open.

## Ring range too narrow for the corner spread

With 40 fF on each node the fastest setting at ss, 125 °C and doubled wire load reached only 6.8 GHz. Against typical, that point runs at 0.62 times the frequency and ff at -40 °C at up to 1.8 times, so a 3 to 11 GHz typical range cannot cover 4 to 8 GHz at both ends. The fixed load is now 27.4 fF and the graded bands span 2.1 to 13.6 GHz at typical in steps of about 12 %.

## Band overlap shrank at slow bands

With 90 nm header units the overlap fell to 30.7 % at ff in band 14. The band switches' gates sit at vddr, so raising vddr also makes the units more effective and takes tuning away from the DAC at heavy bands. The header units are now 60 nm long.

## Ring bench settling and divider windows

vddr drifted 1.1 to 5 mV after the start and after each code change, because the narrower header's time constant is about 0.3 ns at ss and 125 °C and a dwell estimated from one band was 16 % off. The bench now probes both end bands for its dwells, settles 2.4 ns at the start and 1.6 ns after a code change, and fails when vddr moves by more than 1 mV. The N = 16 divider window held only one edge, because the first edge comes about 25 ring cycles after the start, so that window is now 3.2 divider periods.

## A slow beat read as lock

A ring beating 50 MHz off kept the 128-cycle count within one of 128 and the sign sum near zero while injection slipped it, and lock was flagged. Lock now also needs the crossing flop high at every strobe of its window, and two windows at the other crossing start a relock.

## Beat search starts that cost a repeat

A start 95 MHz high took its second beat window above the start, where the beat neared fref/2 and the count ran short, so the search repeated twice (5.0 µs). A start 64 MHz off at N = 16 chose a code 10 LSB off when the two beats straddled the target (5.2 µs). The second code is now taken 16 LSB below the start, where the ring is known to be fast, and beats that straddle the target are interpolated before the small-beat shortcut.

## Acquisition overshoot

Acquisition overshot balance by 5 to 7 LSB, because the capture transient's signs drove whole-LSB steps and the first pulse could land near the edge of the crossing window. Four capture pulses now pass before the first step, and injection starts only on a strobe with both crossing and sample high. Lock at N = 32 fell from 982 to 854 cycles.

## Relock on the neighbouring harmonic

A beat search started past fref/2 settled at N ± 1, and the relock's beat check kept accepting that code, because the flop alone cannot tell the harmonics apart. A second relock without a lock between them now repeats the DAC search.

## Rail guard stalled by ring noise

A target stepped past code 1023 did not relock within 5 µs. The guard counted 256 pushes in a row, and with 1.5 ps of ring walk a few low samples kept restarting it. It now counts the net push while the code sits at 0 or 1023.

## Model plant rejected a measured crossing window

The plant refused a crossing window that did not hold the wanted crossing, so the model bench stopped on the circuit with the crossing flop's inputs swapped instead of showing its effect. A measured window may lie around the other crossing, and the plant now reads it as measured.

## Correction curve with gaps

The first correction curves left 52 ps and then 25 ps of the period unmeasured, because a sweep of 12 edges at a fixed step cannot cover the period, and a fixed golden step once locked the ring into a two-cycle pattern. The sweep now uses 16 to 18 edges with varying steps, and the fit refuses a gap over a fifth of the period.

At ff with doubled wire load the sweep still left 25.7 ps of the 124.8 ps period unmeasured, and 20 sweep edges left the same gap. The pulses pull a held ring toward the zero faster than the sweep moves it, so no held ring reaches that stretch. Only the first edge after the free run lands exactly where it is planned, so the curve now runs one short probe a gap with its first edge aimed at the middle of any gap over 0.16 of the period (two at most). At that point the filler landed at 45.7 ps as aimed, the widest gap fell to 17.0 ps, and the lock time became 4.60 µs (model, harness cases on the refitted plant).

## Two-code table misplaced the operating point

With the ring table at codes 0 and 1023 only, the model put the 8 GHz operating point about 140 codes off at typical and halved the bandwidth read from the band's mean LSB, because the header's curve is compressive. The model bench now measures three codes a band.

## Balance search missed the balance

The calibrated code sat 11 LSB above the balance, so a sweep of 4 codes either way missed it. The short dwells of the calibration after each code step, with the slower header, are the likely cause. The search is now a coarse sweep of 9 codes 3 LSB apart followed by a fine sweep through the bracket.

## The 200-step loop stopped

The closed loop at 200 steps a ring cycle stopped with a time step too small at 51.5 ns, at a falling reference edge, so the loop's figures at twice the steps are not compared at balance. The cause is not known yet.

## Output duty cycle falls with the band

The buffer bench missed duty_low at tt and ff (mean less three sigma 43.2 % and 41.3 %) and duty_high at ss with doubled wire load (56.2 %). The ring node's own mid-swing duty falls as more band units are switched in: 50.2 % in band 0 (where 8 GHz lies at ss), 45.1 % in band 4 (tt) and 41.2 to 41.9 % in bands 8 and 9 (ff). The units' NMOS switches are gated at vddr, so each switch stops conducting a threshold below vddr and its capacitor loads only the lower part of the swing. With the band-4 switch gates forced to 1.2 V in a trial run the node read 49.8 %. The spread of the nominal duty over the corners (43.9 to 51.4 %) and three sigma of 1.0 to 1.4 % do not fit in 45 to 55 %, so no fixed trip shift in the post-divider can meet every point. The fix at the cause is band units that follow the whole swing, and it moves every ring, injection and loop figure, so it needs the ring, injection and loop benches rerun at every corner. The units were rebuilt so (Whole-swing band units and plate tie-offs, below).

## Sense flop offset over its budget

The sampler bench puts the flop's input-referred offset at 12.7 mV sigma at tt and 11.7 mV at ff over 30 seeds (11.0 and 10.3 mV from the sensitivity of each device). At the lock crossing's slew that is 2.4 and 2.0 ps at three sigma, against the 1 ps that the spur budget allows. Each 2-fin latch pmos passes about half of its threshold shift to the input (5.0 mV for 10 mV at tt, 6.9 mV at ss), and the input devices 3.4 mV each. No fix is made yet. Either about five times the latch and input area, which adds load and kickback on the ring nodes, or a calibration of the balance code by the logic to the code of zero walk would meet it.

## Two-run loop at the offset points

- The model started the transistors at code 379 at tt with +3 sigma, where they held 15 ps of walk with every sample high (hold 8.65 ps, spur -18.4 dBc). The ring table's stand-in loads run about 0.25 % (8 codes) fast of the whole core. The table is now scaled to the core's free-running period from the correction curve, and every frequency is measured at 100 steps.
- From adjacent start codes the flop read 4 and 13 of 16 high at +3 sigma and 16 and 11 at -3 sigma, so the signs never balanced in the 16-cycle window. The co-simulated integrator can only be preset to a code, and at 1/16 LSB a cycle it spends about 8 cycles before the code can move, while the harness's settled level sits on a code boundary. A preset of the integrator's fraction from the settled mean is needed.
- At ss and ff the quick flop sensitivity stopped (a flip read three times, or no flip in the searched window), so those points do not reach the model.
- Each offset point costs 36 to 60 CPU minutes, so under signoff the loop bench stops at the offset points and they run through `make loop-points`.

## Pilot at 50 steps

At the fixed code 397 the loop at 50 steps a ring cycle read the same hold as at 100 (0.851 against 0.839 ps), but the ring ran slow enough to move the balance by about 5 codes, so the walk read 4.73 against 0.65 ps and the spur -28.5 against -44.0 dBc. The loop and its offset points stay at 100 steps.

## Slow divider run below 0 C

The divider count at the ring's slowest setting below 0 C needs a step of 2 ps, and at ss and -40 C that run alone cost about 13 CPU minutes (before the preset divider state below). Caps of 3, 4, 6, 8, 12 and 24 ps stopped with a time step too small, at a header gate node (xdac.gt0 or xdac.gbase) or the crossing flop's tail, with and without rshunt = 1e12, with gear integration, with reltol = 1e-4 or abstol = 1e-14, and with the header gates preset by .ic. A start from the operating point instead of uic gave no operating point. The bench stays at 2 ps there.

## Ring kicks counted across a period

The first impulse-sensitivity run at ss gave 144 ps/fC and a jitter of 17.9 ps, because an edge lying half a period from a kick was counted in a different period before and after it. Edges are now counted from the first edge of each sequence, and a kick that moves the ring by more than 5 % of a period fails the bench.

## Power bench at 25 steps

At 25 steps a ring cycle the locked run stopped with a time step too small at the pulse generator's reference input on the first reference edge. The bench runs at 50 steps, and 100 steps read 0.15 % less.

## Sign-off past CI's two hours

The .ci/run of the landing after 828f7e6 did not finish within CI's 7200 s. signoff hands out its points in the order of the locked rows, so the typical loop point, the longest single run (about 60 CPU minutes), waited for a slot behind the twelve ring temperature points (9 to 27 CPU minutes each), and the circuit fault then reran the model bench at six points on four slots (24 minutes). Three changes shorten the wall time without changing a deck's figures: the ring table's three band groups run side by side, the ring bench's divider runs go side by side, and the loop's coarse balance sweep runs as three sweeps of three codes side by side, each from its own pre-run and lead cycle. Each ngspice run now reports its own CPU time, read when it is reaped, so runs side by side count correctly.

## Divider count from a preset state

From the unset start of a run the divider's first output edge took up to three N = 16 periods, so the ring bench held 5.5 N = 16 periods and then 3.3 N = 32 periods after the ratio change, about 194 ring cycles, and at the slowest setting, where the kit's models need steps of 1 to 4 ps, that run took 10 to 17 of a temperature point's CPU minutes. Each ratio now runs on its own from a divider state read off the divider alone, clocked by an ideal source at the ring's measured frequency and vddr: three input cycles before an output edge, in the low half of the clock, as the ring run starts with ring0 at 0 V. The ring run must give its first output edge within 6 ring cycles, or the bench fails, and one whole period is counted after it, as before. The divider alone at ss and 125 C stopped with a time step too small on its input inverter at a 17 ps cap, so it is capped at 4 ps and retried at half and a quarter; at ff and -40 C its 20 ps clock edges left no low half in a 48 ps period, which the bench's own check caught, so the edges are at most an eighth of the period.

## Header DAC not monotonic under mismatch

The seeded DNL check at typical, with 10 mV sigma of delvtrand on every current device of the header and vddr held at 0.59 V, found 11 of 20 seeds stepping down by more than one LSB, the worst -2.30 LSB at code 255 to 256. At the unit boundaries the DNL has 0.64 LSB sigma: each single-fin device carries about 2 % of current error at 10 mV, eight of them make a unit, and the binary bits it replaces are built of the same devices. About four times the area of every current device would bring the sigma near 0.3 LSB, but the 60 nm length sets the header's span, so the span and every ring row move with it. Not yet mended; the check stays in the tests with the failing seeds listed.

## Closed loop started half an LSB from its dither

The transistor loop started with the integrator at the balance code plus half an LSB, as the logic's preset left it, and the code then sat still for 11 cycles while the fraction climbed to the next code, so 14 settling cycles came before the hold window. At the offset points the same preset kept the transistor run from starting where the settling run in the harness had left the integrator, and the flop's signs did not balance in the window. The integrator now takes a preset fraction with its preset code (the control logic still gives half an LSB), and the co-simulated loop starts a sixteenth of an LSB under the boundary above the balance code at typical, or at the settling run's mean code plus half an LSB at the offset points.

## First offset point: spur and step agreement

The first offset point to complete (tt, +3 sigma of flop offset, nominal wire load, started at the settling run's integrator level) balanced on its first start and held within 0.974 ps with no miscount, but the planted offset moved the flop's null far enough from the injection's zero that the walk read 6.2 ps and the spur -26.2 dBc. Its +10 ps step agreed with the model within 3 % on the first pulse, while the -10 ps step gave -15.6 ps on transistors against -4.4 ps in the model, so step agreement read 124 %. The cause of the -10 ps disagreement is given under the next heading. The flop offset itself needs the calibration or the larger latch named under the sense flop's offset. At +3 sigma with doubled wire load the planted circuit's fitted null sat at 30.2 ps against the correction's zero at 15.5 ps, and the settling run in the harness never turned injection on within 1024 cycles; at -3 sigma with nominal wire load the start from the settling run's level read no high sample in the window, and the bench moved the start code down by one.

## Correction curve interpolated where a step lands

The -10 ps step of the first offset point landed at 28.7 ps on the curve's error axis (the held error of 18.3 ps plus 10.4 ps), and the curve measured at that corner had no point between 18.8 and 35.8 ps. The model's c(e) is linear between measured points, so across the gap it took a slope of 0.41 where the transistors, on both sides of the held error, show about 1. That gave -4.4 ps beyond the held correction against -15.6 ps on transistors. The +10 ps step landed at 8.7 ps, inside the densely measured ramp, and agreed within 3 %. The correction curve of an offset point now aims one more edge at each step's landing, the null less each step, read from the points measured before.

## Offset points at slow and fast corners

- At ff and -40 C the ring reaches 8 GHz in band 9, which the calibration's band scan (0.6 to 1.6 times the target on the typical tuning curve) left out. The scan now reaches 0.45 times the target.
- At ss and 125 C the scan's first band saw one ring edge while the header charged vddr from the start, and the code runs read periods still shrinking by 0.3 % a period. There vddr takes about 4 ns to charge and most of 0.9 ns to follow a code step. The scan dwells three periods at half the typical frequency and opens with 1 ns in its first band. The offset points' code runs open with 2.4 ns at their first code, unmeasured, and dwell 1.6 and 2.0 ns, since their model table spans only 24 codes either side of the calibrated code. The typical point keeps its shorter code runs, because its balance search moves until it brackets the balance. Its calibration after the change gave the same band, code and LSB as the sign-off run of 43a7c99 (band 4, code 408, 2.443 MHz).
- At ss with doubled wire load the quick flop sensitivity stopped at its 0.05 mV stage, where the pins stepped 11.9 µV off the staircase at a strobe against the 5 µV that the bench allows. The quick runs of the offset points stop at 0.25 mV, a fiftieth of the spread they read.

## Offset planted in both flops

The phase flop and the crossing flop are one cell, so the first pass over all twelve offset points planted the same offset in both. Three settling runs in the harness then failed. At tt with -3 sigma and at ss with +3 sigma, one of two injection starts came about a third of a period from the wanted crossing, and at tt with +3 sigma and doubled wire load injection never turned on within 1024 cycles. Two flops with the same offset are a correlated case that mismatch does not give, because each flop has its own. The core's phase flop now takes a planted copy of the cell, and the crossing flop stays nominal. With that change the ss point settles, while the two tt points still fail as before, and so do both ff points with doubled wire load (see Crossing wait lands past its window).

## Flop offset moves the null more than its slew predicts

In that first pass the planted circuit's fitted null moved from the nominal circuit's null (model bench at the same corner, sign-off run of 43a7c99) as follows.

| corner | wire load | +3 sigma | -3 sigma |
|---|---|---|---|
| tt | 1 | +3.9 ps | -10.9 ps |
| tt | 2 | +12.2 ps | -6.7 ps |
| ss | 1 | +4.3 ps | -4.8 ps |
| ss | 2 | +6.2 ps | -5.2 ps |
| ff | 1 | +4.1 ps | -4.4 ps |

Three sigma over the lock crossing's free-running slew is 2.1 ps at tt (11.1 mV over 15.9 mV/ps), so the locked null moves two to five times further than the slew predicts, and not evenly on both sides. The flop decides while the pulse is pulling the ring nodes, where the difference it reads may change more slowly with phase than in the free-running ring. That cause is not measured.

A sizing study of the flop (schematic, quick sensitivity at tt and ss, nominal wire load) found the following.

- Under the rule of 10 mV a device, more fins on each device leave the spread at 11.0 to 11.2 mV at tt. The fix has to be k parallel copies of today's devices. Sixteen seeds of that form at k = 4 read 5.25 mV at tt.
- At k = 6 the spread scales to 4.56 mV at tt and 5.57 mV at ss, 0.87 and 0.60 ps at three sigma over the slew. The flop adds 3.7 fF to each ring node it reads while evaluating (2.6 % at tt), the ring runs 1.3 % slower at a fixed code, and the kick on the ring nodes grows six times.
- With the null moving two to five times further than the slew predicts, even k = 6 would leave 2 to 5 ps of null movement at three sigma in the loop. A calibration of the balance by the logic, such as a trim of the strobe delay that puts the null on the injection's zero, is the fix at the cause. It is not built.

## Crossing wait lands past its window

In the settling runs that failed, the logic's crossing wait turned injection on at the wrong crossing. The wait's DAC offset of 12 LSB moves the ring's phase by about 13 ps a reference cycle at ff and 20 to 24 ps at tt, and the first pulse comes two cycles after the strobe that saw the window where the crossing and phase flops both read high (from the phase flop's null to the crossing window's later edge, 23 to 33 ps wide at these points). When the phase moves later, the first pulse lands 26 to 45 ps past the strobe that saw the window, beyond the wanted zero's reach, and the ring is pulled toward the other crossing.

| point | strobe that saw the window | first pulse | window |
|---|---|---|---|
| ff, doubled wire, +3 sigma | 25.6 ps, cycle 145 | 52.5 ps, cycle 147 | 16.2 to 39.5 ps |
| ff, doubled wire, -3 sigma | 11.6 ps, cycle 144 | 39.9 ps, cycle 146 | 6.7 to 39.4 ps |
| tt, nominal wire, -3 sigma | 23.6 ps, cycle 142 | 60.1 ps, cycle 144 | 3.5 to 27.2 ps |

In each of these runs injection went off again 263 cycles later, the next wait, with the phase moving earlier, started at the wanted crossing (at 24.1, 14.8 and 4.0 ps), and lock was declared at 3.2 to 3.7 µs. The settling run's own check fails on the wrong first start, and the 500 cycles (2 µs) that it costs would take the slowest lock from enable, 4.60 µs at ff, past 5 µs. The planted offset only moves the window's early edge, so the same can happen without it whenever the wait's offset moves the phase later. The wait must stop the phase within the window, for example by dropping the DAC offset on the strobe that sees it, before the pulse two cycles later, or by a smaller offset where the LSB is large. Lock time at ff, 4.60 µs against 5 µs, leaves little room for a slower wait. This is not built. At tt with +3 sigma and doubled wire load the settling run never turned injection on within 1024 cycles for another reason, given under the next heading.

## Null and window edge in one gap

At tt with +3 sigma and doubled wire load the null lay 15 ps late of the correction's zero, beyond the ramp's dense points, and the correction curve had one 18.5 ps gap from 20.9 to 39.4 ps holding both the null and the crossing window's later edge. Both were read at the gap's middle, so the fitted window where the crossing and phase flops both read high was empty, and the crossing wait could never start injection. The offset points now halve the bracket of measured points around the null, and then around the window's edge, with up to four aimed edges each, until it is 2 ps or less. Rerun with that (commit 67760fb), the point read a null of 28.6 ps against the zero at 15.5 ps and a window edge near 38 ps, injection started three times at the wanted crossing, and the settled code still moved 19.3 LSB over the last 256 cycles, because 13 ps of walk a cycle is beyond what the pulse holds.

## Offset points that never balanced

At five points the transistor runs bounced between neighbouring start codes (390 and 391 at tt, 408 and 409, 418 and 419, 434 and 436 at ss, 571 and 572 at ff) and read 11 to 16 highs of 16 at the last one. The bench moves the start by whole codes from the walk the signs show, while the integrator's start fraction stays at the settling run's level, so a balance that lies inside one code is never met. At ss the first start from the settling run's code read no high sample at all four points, and the bench moved 16 to 19 codes down, so at ss the model fitted at the corner puts the settled code far from the transistors' balance. The rerun should move the start fraction once the code is bracketed. At ss the hold missed at every point, 1.34 to 1.46 ps, as one header LSB at 8 GHz moves the output further there than at tt and ff.

## Aimed curve edges with a cut reference pulse

The offset points' halving edges reused the name of the reference's high time for the upper end of the bracket they halved, so each halving run drove the reference with a high time equal to that error. That was about 20 ps at tt, and at ss it was negative, where the run gave no strobe at all and the point stopped. The halving points of the earlier offset-point runs came from cut reference pulses. The bracket ends now have their own names, and every aimed edge keeps the reference's high time.

## One run for the aimed edges of a round

Each aimed edge of the correction curve (gap fills, halvings of the null's and the window edge's brackets, the reference steps' landings) was its own run, which repeated the 2.2 ns free run before its one edge. At typical the six such runs cost about 6 of the curve's 11 CPU minutes. The edges of a round now share one run. Only the first edge after the free run meets the ring exactly where it is planned, so each later edge is moved by the corrections measured so far at the errors that the edges before it were aimed at. Brackets are quartered, so a round narrows a bracket four times. At ss a round that put the step landings after the window edge's points landed the -10 ps landing 7.5 ps from its aim, because the corrections near the window's edge are steep and sparsely measured, so the landings now lead each first round and the fills close it.

## Transistor cycles cost twice the planned time

A transistor reference cycle of the whole core costs about 1.2 CPU minutes at 100 steps a ring cycle, not the 0.62 of the plan, with eight runs on the machine's eight cores. ngspice's own count over a 2.3 ns free run of the core gives 1868 time points in 6118 Newton iterations (3.3 a point) and 90 % of the time in device evaluation, about 7.8 ms an iteration for the 589 BSIM-CMG devices. The 22 cycles of a loop point therefore cost 25 to 27 CPU minutes alone, and a whole point about 40.

## Settling run held far from the target

The ring table of a loop point comes from the ring's own deck, which carries stand-in loads and runs 0.25 % fast of the whole core at tt and 0.68 % at ss. The settling run holds the DAC at the operating code through the crossing wait, and at ss that code left the core 38 MHz below 8 GHz, a beat of 19 ps a reference cycle, so the wait never confirmed its window and the run stopped after 1024 cycles. One free run of the whole core at the table's code now scales the table before the operating code is chosen.

## Start level a fraction of an LSB from the balance

At typical the settling run put the integrator's level at 397.6, where the transistor window read 12 of 16 samples high, and a start one code higher read 3 of 16. A level δ below the balance reads high for about 16δ cycles before the integrator, a sixteenth of an LSB a cycle, reaches it, so the window balances only within about a quarter of an LSB of its level, and the model's level was about half an LSB low. The typical point now reruns once when its window does not balance, with the level moved by a sixteenth of an LSB for each high sample over the lows, or by the walk where the window holds one sign. A rerun moved by a quarter of an LSB from the walk read 10 of 16 high, hold 0.856 ps, count 0, spur -44.8 dBc and step agreement 6.6 % (tt, nominal wire, schematic). The offset points keep one start within CI's time.

## Slow corner starts far from the balance

At ss with -3 sigma and nominal wire load the transistor run from the settling run's level (437.7) read no high sample, with a walk of -17.2 ps a cycle: the core ran about 0.4 % faster than the model's table, which had been scaled by a free run of the whole core 2.2 ns after its start. The earlier offset-point runs at ss moved 16 to 19 codes down from the settling run's code for the same reason. vddr had settled within 0.4 mV by Aitken's extrapolation in that free run, so some slower node of the core moves the frequency over tens of nanoseconds at 125 C (the band decoder's floating stacks and the enable synchroniser charge by leakage there, as the buffer bench found). The fix is a free run that reads the core's frequency once every slow node has settled, for example from a saved state after a long coarse run. It is not built, so the ss points do not balance on their one start.

## Operating code read by straight lines

The first sign-off run with every loop point (commit 019dc77) read the operating code of a loop point by straight lines between table codes 256 apart. The header's curve is compressive, so that put the code 10 LSB above the core's 8 GHz code at typical, and the settling run, which holds the DAC there through the crossing wait, saw a beat of about 8 ps a cycle and never confirmed its window. The typical point and four offset points (tt with +3 sigma at both wire loads, ss with doubled wire load at both offsets) stopped there, and the earlier trial runs had passed only because their table sat 0.25 % higher. The code is now read on the same monotone cubic as the model's table. Rerun at typical, the settling run held 397.0 and the transistor run balanced after its one rerun.

## Beat pair misread as one-sided

At N = 31 a relock after the rail guard moved the band took 5.40 µs. The DAC search's pair read 4 changes at code 256 and 26 at code 288, a difference above the least credible slope, so the search extrapolated below 256 instead of interpolating, and the next pair was misread the same way. Beat counts alone cannot tell a straddle from one side when the smaller beat is a few changes. The beat's sign is now taken from the order in which the two flops change, since they change in quadrature, and the relock fell to 2.95 µs.

## Halved crossing wait stalled on the residual beat

At 16 ps a cycle two overshoots halved the wait's offset to 1 LSB, about 2 ps a cycle, against a residual beat of about 2 ps a cycle, and the phase hovered outside the window for 80 cycles. A halved step now doubles again after 32 cycles without a sighting, up to the beat search's step. A first version that resumed toward the window by the phase flop's sign overshot by 72 ps into the far quadrant at 24 ps a cycle, where the flop read the ring as early, so the wait now reverses and halves on every failed confirmation.

## Band-gap step at every N

At N = 26 and 29 the band-gap case used all 60 of its reference steps without moving the band, because lock started near mid code and 60 steps of 0.2 % move the code about 490 LSB. The old logic did the same. The case now allows 120 steps. Its worst relock is 3.92 µs at N = 27.

## Logic's landing window too loose

The logic bench accepted a first pulse anywhere in the crossing flop's window widened by a twelfth of the period, down to -41 ps at typical, past the unstable zero near -27 ps. It now takes the window from the phase flop's null to the crossing window's later edge, widened by a twelfth of the period. The first pulse still comes three strobes after the one that confirmed the window, so a residual beat can carry it past the window (8.2 ps at 24 ps a cycle with seed 9, lock in 4.57 µs). That is open.

## Buffer bench settling checks

A check that every node's four-period mean had settled failed at ss with doubled wire load, where a post-divider node moved 6.9 mV. Floating stacks in the band decoder and the enable synchroniser charge by leakage for tens of nanoseconds at 125 C, while the duty and period stayed flat within 0.01 % over 8 ns. The check now covers vddr and the output edges themselves. A seed started from the saved state with `uic` dipped vddr 15 mV in its first period, because the device-internal drain nodes cannot take `.ic` values and started at 0 V, so the seeds now start from an operating point that holds every saved node.

## Model bench's curve at ff

At ff the correction curve at 50 steps a ring cycle stopped on a time step too small at the pulse generator's reference input, and at 35 steps at tt the crossing flop read two windows a period. The curve starts at 70 steps at ff, with its rerun at 100 kept, and stays at 50 at tt and ss. Ring kicks at 50 and 70 steps read the diffusion 6 % high at ff with doubled wire load, so ff keeps 100 steps there, and 16 kicks read within 1 % of 24 at every corner.

## Whole run over its wall time

The .ci/run of commit 4c12723 passed CI in 5226 s, 87 minutes against the 75 of the plan. A loop point cost 31 to 34 CPU minutes with eight runs on the machine's eight cores, so the thirteen points took two waves of about 33 minutes, and the faults ran the model bench at six points four at a time for 13.6 minutes after the specification rows. Eight copies of one 2.3 ns free run of the core took 29 to 41 CPU seconds each side by side and 25 s alone, all of it in the BSIM-CMG evaluation (55 % in its own code and most of the rest in the maths library), so the transistor cycles cost what they cost and the savings come from the runs around them.

- Every probe and aimed run of a correction curve repeated the free run's 2.2 ns from uic before its first edge. They now start from the free run's end state, an operating point with every node held at its end voltage, and their first edge comes 0.7 ns later. At typical the curve of a loop point simulates 19.5 ns of the core where it took 32.4, and it reads the null at 13.652 ps and the zero at 12.846 ps against 13.638 and 12.832 ps before, with the settling run at 396.9 both times (tt, nominal wire, schematic).
- The free run that scaled the loop's ring table is gone. The curve is measured at the code that the unscaled table gives, and its own free run scales the table. The settled code lies 5 to 25 LSB from either code, so the table's shape between them is read the same way as before.
- The loop's table of one band and the model bench's table of every band come from chained runs, as the ring bench's do, where each run goes on from where the one before it ended. The model bench's table fell from 3.3 to 1.6 CPU minutes.
- The aimed rounds of a loop point stop after two. The window's later edge only places the settling run's crossing wait, so its bracket is quartered once where it is wider than 12 ps, instead of closed to 2 ps, and the null is closed to 0.6 ps instead of 0.5. At typical the second round had only closed the edge. The sweep has 12 edges instead of 16.
- The unit tests run beside sign-off.

The .ci/run of commit 8969c90, which has these changes, took 84 minutes on a clean clone on this machine with nothing else running: 73 minutes of spec checks, 10.5 of faults and about 1 of set-up. Its benches printed 567 CPU minutes (loop 442, ring 67, model 39, buffer 14, power 4, logic 1). A loop point cost 29 to 36 CPU minutes, 23 to 26 of them in its 22 transistor cycles, and the typical point 55.5 with its rerun. The same ring points cost a third more CPU than in the run of 019dc77, so the machine's speed under full load also varies from run to run. Keeping only the written vectors in ngspice's memory left the cost of eight runs side by side unchanged (206 against 208 CPU seconds for 12 ns of the core). The runs with every point, 019dc77 (93 minutes with other work on the machine), 4c12723 (87 minutes in CI), 8969c90 (84 minutes) and 7ac8032 (88 minutes, 596 CPU minutes, the same figures), missed the 75 minutes, and ci_cpu stays on the pending list. Most of the time is the transistor cycles themselves, about 340 CPU minutes for the fourteen transistor runs.

## Band capacitors read as unsettled

The model bench at ff with nominal wire load stopped in its ring noise with a band capacitor 2.07 mV from its final value, once its chained table moved the operating code from 568 to 572 and the step cap by 0.06 %. The same run at a step 0.06 % longer read 0.007 mV. Two faults of the measurement met there. A band capacitor swings by about 350 mV a ring period, and each one-period mean was taken over the time points inside the window, up to a step short of the period, so the means moved by up to 1.6 mV from one period to the next (ff, doubled wire load). Aitken's final value then divides by the difference of two nearly equal steps. Each window now runs exactly one period with its ends interpolated, and the check reads how far each capacitor moves over the kicks, the steps carried on as a geometric sequence or the last step repeated where they do not shrink. The sign-off run of commit 8969c90 had the movement check without the exact windows, and at ff with doubled wire load the alternating means read 3.88 mV over the kicks and stopped that point. With both, the waves of the two runs read 0.022 and 0.071 mV.

## Flop's decision read in steady lock

The steady-lock bench of the phase flop (`make flop-lock`, typical, band 4, code 397, width 3, N = 32, schematic) holds the ring with a ladder of walks and reads the flop's sign at each held error, so the null is read where the loop uses it. Its first run, on the flop and pulse generator of this landing, put inject above half of vdd from 42.9 to 70.6 ps after the reference edge, the strobe at 46.9 ps, the tail on at 52.4 ps and the outputs parting by 100 mV at 74.0 ps near the null. A planted offset moved the null 0.174 ps a mV (-6.97 ps at -3 sigma, +4.69 ps at +3 sigma), 2.65 times what the free-running slew of 15.2 mV/ps predicts. The decision spans the second half of the pulse, while the switch compresses the pair. The fix is the short aperture near the pulse centre and parallel copies, built next.

## Long header devices lost overlap when hot

Units built first from single-fin 710 nm devices of one LSB (64 a unit) gave 0.291 LSB sigma at the unit boundaries, one seed at -1.06 LSB, and two-high 350 nm stacks gave 0.223 LSB with no failing seed. In a DC probe both lost 6 % (tt, 125 C) to 9 % (ss, 125 C) of current against the 60 nm base device and gained 17 % at ff and -40 C, which would have cut the hot band overlap from 37 % to near 30 %. Four-high stacks of 60 nm devices stay within about 1 % of their ratio to the base at every corner, so the header is built of them.

## LSB at 8 GHz is not larger at ss

The calibration of the free-running core reads 1.502 MHz an LSB at ss and 125 C (band 0, code 414) against 1.562 MHz at tt (band 4, code 398), on the header before and after its rebuild. The hold of 1.34 to 1.46 ps at the ss offset points does not come from the header's step, and none of those points balanced on its start. It is read again once they balance; no header change was made for it.

## DNL deck fell back to gmin stepping

With 2053 devices written out, the all-on operating point reported a singular matrix at a header gate and took about 10 s a seed. Nodesets of 0 V on every header gate bring a seed to about 1.5 s.

## Multiplier instances report one device's current

`@n.x.dev[ids]` on an instance with m = 32 gives the current of one of its devices. The DAC's groups list such an instance m times, so that group sums, the ring bench's boundary steps among them, stay right.


## Lock flag dropped on small reference steps

Once locked, a second lock window in a row with the sign sum over the threshold cleared `locked`. A 0.2 % reference step moves N fref by 7 to 27 LSB, and the integrator's sixteenth of an LSB a cycle takes 110 to 430 cycles to walk the code over while injection holds the phase, so the signs ran one way across two windows at about half of the steps. In the band-gap case before the change, the flag dropped at 25 of 56 steps at N = 32 on the typical plant, 10 of 43 at N = 31 on the ss plant and 21 of 45 at N = 31 on the ff plant, each time for one window (about 0.5 µs), with no slip and no count error. Where a step's slew ran into a rail, the sum dropped the flag, lock was flagged again at the rail, and the rail guard's band move dropped it a second time. Once lock is flagged, a window over the threshold now passes as long as the integrator stepped off both rails throughout, the count and crossing passed and the sum kept its sign. A first version that allowed four such windows (32 LSB of travel) still dropped the flag at ff, where the case's steps, 556 cycles apart, chain into a ramp that keeps the sum over the threshold for eight windows and more. No window limit is kept, because a run of one sign ends at balance or at a rail. The case now counts the steps that drop the flag without moving the band (flag_held), and it waits the whole step interval for a loss, so a band move that starts after 300 cycles is timed as a relock instead of read as a second loss. In the logic bench run of 5e06511 (RTL around the fitted models) no step dropped the flag at any N on the typical, ss or ff plant, except at N = 27 on the ff plant, where the case never reaches its steps (below).

## Band-gap step on the ff plant

Four ff runs of the band-gap case failed for reasons outside the lock flag, and the bench listed them. At N = 16 and 17 the target starts in band 15, the slowest, and the steps take it below that band's 3.84 GHz at code 0, so the loop stops with fail cause range and no band is left to move to. At N = 20 lock from enable takes 5.34 µs, because the band search keeps band 14, whose code 1023 falls short of N fref, and the beat search then moves to band 13 and repeats the DAC search. At N = 27 the beat search at code 992 of band 11 runs out its time and sets fail cause timeout. The last two lock since the band search counts both bracketing bands at the same resolution (Band search kept a band that could not reach the target), so only the first two stay listed.

## Band search kept a band that could not reach the target

On the ss plant scaled so that the fastest setting is 7.96 GHz, at N = 20 and seed 6 of the logic bench, the band search kept band 4, whose top code runs 0.1 % under 5.000 GHz, while band 3 covers the target near code 240. Band 3 had been counted in a 64-cycle window and band 4 in a 16-cycle one, where one count is 250 MHz, so the coarse count tipped the comparison. The DAC search then ended at 1023, coverage passed within the count's resolution, injection started with a beat of about 5 MHz, the sign never reversed, and acquisition timed out 3.08 µs after enable. The rail guard acts only in tracking, so nothing moved the band.

The comparison now uses the sum of the two counts, and when that sum lies within 4 of twice the target on the 64-cycle scale, the band counted in 16 cycles is counted again in 64, which adds 0.27 µs in those cases only. As a backstop, a DAC search that ends within 32 LSB of a rail, a beat search whose code falls beyond one, and an acquisition that pushes at a rail for a net 16 cycles all move the band as the rail guard does. Every band move, the rail guard's included, is followed by one DAC window at a predicted code instead of the five-window search. Only the end bands still test a rail code for a range failure. The same case now locks in band 3 at 3.01 µs (logic bench, RTL around the model).

## Recount never ran in synthesis

A first version compared the pair's signed excess with `-12'(RECOUNT_SPAN)`, an unsigned cast, so the comparison was unsigned and could never hold. Yosys found the recount flag's enable constant and reported a latch while removing it, which stopped `make logic-synth`. The span is now a signed parameter.

## Beat check passed a 6.1 MHz beat

A version that recounted whenever the pair summed within 8 of the limit recounted in beat_offset_-45 at N = 16, where the case puts the target at a band's mid code. The shifted ring noise then let the beat check pass a code 6.1 MHz from N·fref against the case's 6 MHz limit. The recount span is now 4, the bound set by the two counts' resolution, and the case passes again. The beat check's margin against ring noise is no wider than before.

## Offset points entered away from their balance

In the sign-off runs of 8969c90, 7ac8032 and 06c7cb7 the transistor run of a loop point started from the settling run's mean level, and the hold window then read one sign for 12 to 16 of its 16 samples at most offset points. The model's level misses the transistors' boundary by half an LSB to more than one: the null was closed to 0.6 ps, the table between its codes was read from its shape, and the settling run's own dither and noise move its mean. With two cycles of delay the sign integrator dithers about ±3/16 LSB around one whole-code boundary, so a start a whole LSB off reads one sign for 16 cycles. The entry now reads the whole core's period at the curve's code and at the code nearest the estimate in one run from the curve's free-run state, puts the boundary where the walk equals the correction at the flop's null (closed to 0.3 ps), holds the nearest whole code with injection on for three pulses, and lets the phase flop's third sample pick the side in the co-simulated logic. The typical point's rerun is gone. In the first runs of the entry outside signoff (commit 1f58d1e, schematic) the settling run's level lay +0.28 LSB from the boundary at typical, +0.12 LSB at tt with +3 sigma and +1.29 LSB at ss with -3 sigma, where the old start would have been a whole code off. Typical balanced with 8 of 16 high (hold 0.818 ps, spur -47.1 dBc), tt with +3 sigma with 8 of 16, and ff with +3 sigma and doubled wire load with 8 of 16. The entry cost 1.3 to 1.6 CPU minutes a point.

## Slow corner drifts through the hold window

At ss with -3 sigma and nominal wire load the entry held code 415, read 0, 1, 1 and started the level just under 416, where the boundary estimate (415.34) put it. The window then read 2 of 16 high: after one dither to 416 the level fell a sixteenth of an LSB a cycle for 13 cycles without reaching the next boundary down, because code 415 had moved from the late side to the early side of the null within the run. The off band plates charge by leakage from the uic start, from 17.3 to 44.9 mV (cb0_15) and 30.9 to 48.5 mV (cb0_1) over the hold window, 14 to 78 ns after the start, and the ring speeds up by about an LSB over that time, faster than the integrator's sixteenth of an LSB a cycle can follow. This is the floating-plate drift of the band units, whose fix is a defined level on every off plate with the whole-swing band units. Until then the ss points do not balance on their one start, and the loop bench prints the plates' levels at the free run and over the hold window.

## Beat search read a flat band top as a straddle

With the band search's recount the model bench at ff with doubled wire load (circuits of 06c7cb7, outside signoff) found no lock within 10 µs for N = 24 in ratio_change, seed 105, where the first lock failed with cause timeout. The recount moved the DAC search by 68 cycles, so the ring's random walk gave other counts, and the search ended at code 928 of band 12, 61 MHz fast, where the header's curve is flat (32 LSB move the ring about 10 MHz against a least credible slope of 8.8 MHz over 16 LSB at N = 24). The beat search read the pair 896 and 928, both fast, as a straddle because their beats (about 26 and 31 changes) differed by less than that slope, and its checks wandered between 910 and 942 until the time-out. The earlier logic's counts had ended the DAC search at 864 and locked. A pair is now read as a straddle only where the nearer code's sign says so, or, with no sign, where the beats differ by less than the least credible slope and either add up to no more than four times it or one of them is over 40 changes (78 MHz), where an alias of fref/2 can order the beats wrongly; beyond a pair the slope is floored at the least credible one. The case locked at 2.74 µs (3.04 µs for its first lock), and the 124 runs of the logic bench kept every lock time they had. A first version without the alias bound sent beat_offset_-95 at N = 32 171 codes the wrong way and locked after 6.96 µs. The test case keeps the plant of that model bench run.

## Whole-swing band units and plate tie-offs

Each band unit is now two halves of equal capacitance, an NMOS switch gated by unitN that follows the lower part of the swing and a PMOS switch gated by unitN_b, from an inverter on vddr, that follows the upper part. We chose the halves over one transmission gate a unit because a gate's PMOS must be as strong as its NMOS on the whole capacitor, which about doubles the off devices on every node, and band 0 at ss pays for every one of them. The two halves together carry 510 fins a node against 503 in the NMOS-only units. While a unit is off, a one-fin NMOS on unitN_b holds each of its plates at vss. Every device of the ring now carries its junction areas and perimeters, as the other blocks do.

The added load came out of the fixed capacitance, which is now 14.3 fF a node against 27.4 fF, set so that band 0 at typical runs as it did. The units were then sized from the ring table at tt, at ss (125 °C, doubled wire load) and at ff (-40 °C). Ramps of ring0 alone between 0 and 0.55 V in 0.2 ns, with every unit off at ss and 125 °C, give the share of each cause (schematic, the mean of the rising and falling ramps, which cancels the off devices' leakage):

| cause | load on ring0 |
|---|---|
| junctions of the stage devices | 3.2 fF |
| junctions of the injection switch and its off copy | 1.4 fF (0.7 fF on ring1 and ring2) |
| NMOS halves against the old NMOS switches | 0.1 fF: 3.7 fF of junctions, less 3.6 fF of overlap on fewer fins |
| PMOS halves | 9.1 fF: 4.7 fF off load and 4.4 fF of junctions |
| plate tie-offs | none, they hang on the plates only |

The sum is 13.8 fF on ring0 and 13.1 fF on ring1 and ring2, against the 13.1 fF cut. Band 0 at ss, 125 °C and doubled wire load now has 13.5 % to spare, so the sense flop's added copies can take their own cut of the fixed capacitance.

In the ring bench at all 18 points (commit 65f3bc0, schematic) ring0's own mid-swing duty reads 48.2 to 50.6 % in every band and code, and every ring row is met: the band-0 top at ss, 125 °C and doubled wire load is 9.082 GHz, the slowest bottom 3.836 GHz (ff, -40 °C, nominal wire), the least overlap 36.9 % (the same point) and the least DAC step 0.917 MHz (ss, doubled wire). The free run at ss and 125 °C in band 0, code 512, moved -0.022 LSB (nominal wire) and +0.027 LSB (doubled wire) between 4 and 40 ns, with the off plates within 0.5 mV of vss. The ring bench runs it at those two points, at about 2.1 CPU minutes each.

## Whole-swing units at the old sizes ran slow

The first trial split each old unit into halves of its capacitance with PMOS fins equal to the NMOS fins and kept 27.4 fF fixed. Band 0 at typical ran 10.54 GHz at code 512 against 12.81 GHz before (ring table, schematic), 18 % slow, from the junctions of the stage devices and switches and the off PMOS halves. The fixed capacitance was cut to 14.3 fF and the units resized.

## Units sized at one corner missed the others

Units resized from their effect on the typical table alone oscillated from one pass to the next, because a unit's share of the frequency depends on its switch's fins as well as its capacitor, and the small units at the fast end follow only part of the swing. Held to the typical table, the band steps at ss and 125 °C reached 16 to 18 % in bands 4 to 8 and the overlap at ff and -40 °C fell to 31.5 % between bands 14 and 15, where both halves gain with vddr and take span from the DAC. The units are now sized from the geometric mean of their effect at the three corners, with capacitance moved from units 13 to 15 to units 8 to 12 and from units 6 to 9 to units 1 to 3, and the fins of each half follow its capacitor.

## Plate tie-off to vddr dipped vddr

A first tie-off held the PMOS half's plate at vddr through a PMOS. A unit switched out then charged its plates from vddr, and the chained table at ss and 125 °C with doubled wire load stopped with vddr moving 1.02 mV within the measured window of band 6 at code 0. Both plates are now tied to vss, so a unit switched out takes nothing from vddr.

## Every unit switched in at once stopped the ring

With the plates at vss, a sweep that starts again on band 15 from band 0 switches all 45 halves in at once. At ss and -40 °C the ring stopped for 2.3 ns while the plates charged, vddr overshot its new level by 58 mV, and the chained table stopped with vddr moving 40 mV within the measured window of band 15 at code 512 after the usual 1.6 ns of settling (nominal wire), and 1.2 mV after 3.2 ns (doubled wire). Such a sweep now settles 8 ns, and the same window reads 0.005 mV.

## Ring table missed a whole period at ss

The chained table measured one and a half periods after a skipped one. At 0.3 of vddr ring0 is high for up to 67 % of its period with the whole-swing units (ss, 125 °C, band 10, code 1023), so a window of 1.66 periods held one rise and one fall and no whole period. The window is now two periods. The within-window drift check used to compare a period with itself in many settings, and now reads up to 0.90 mV against its 1 mV limit at ss and ff at 125 °C with nominal wire (at ss in band 0 at code 1023, just after unit 1 switched out).

## Buffer bench's nominal run still settling at ss

With the whole-swing units the buffer bench at ss, 125 °C and doubled wire load stopped on its nominal run at band 0, code 254: the output moved +0.018 % of duty and -0.049 % of its period in two periods, against 0.02 %. From rest vddr dipped to 0.507 V and came back to 0.5409 V with a time constant near 0.3 ns, still 0.4 mV short at the 1.2 ns where the run was read, and the ring period was still shortening by 0.1 ps a period. The nominal run now settles 2.4 ns, where vddr is back within 0.02 mV.

## Output duty still outside 45 to 55 % at ss and tt

With the whole-swing units the buffer bench (schematic, 30 seeds) reads, as mean less and plus three sigma, 46.67 and 53.77 % at ff with nominal wire and 46.62 and 54.02 % with doubled wire (commit 65f3bc0), 45.33 and 54.35 % at tt with nominal wire, 45.02 and 55.15 % at tt with doubled wire, 46.96 and 57.95 % at ss with nominal wire and 46.84 and 60.30 % at ss with doubled wire (commit d7241eb). duty_low is met everywhere, with 0.02 % to spare at tt with doubled wire, and duty_high misses at tt with doubled wire and at both ss points. The ring node is not the cause there: ring0 reads 48.5 to 50.3 % at tt (-40 and 125 °C) and 49.9 to 50.6 % at ss and 125 °C in every band. 8 GHz lies in two bands at each corner, at a low code in one and a high code in the other, and the output's nominal duty differs between the two by 0.9 to 1.8 % (48.9 and 50.4 % at tt with doubled wire, 52.0 and 53.8 % at ss with doubled wire), which follows vddr through the post-divider as the note on its duty describes. The seeds' sigma is 1.25 to 1.5 % at tt and 1.6 to 2.0 % at ss, so three sigma alone is 3.8 to 6.0 % of the 5 % on each side. The fix lies in the output path (its dependence on vddr at the two codes and its spread), not in the ring, and is not made.

## Floating hold gates lifted by the tail

In the first version of the held-level flop the track switches opened at the strobe and the tail turned on two gates later, so the input pair's channels formed under floating gates. The rising tail lifted both held gates by about 0.3 V (0.09 to 0.43 V, flop alone in the sampler deck, tt), which left the pair about 0.18 V of gate drive, and with 10 mV at the inputs the latch outputs were still within 20 mV of each other 85 ps after the strobe. The quick sensitivity then found no flip within ±12 mV. The tail now turns on at the strobe and the switches open two gates later, so the ring nodes supply that charge, and a 10 mV input decides within about 60 ps.

## Sampler bench pins unsettled after a decision

With the track switches, the charge on the hold gates goes back into the sampler bench's 5 kΩ source when the switches close after a decision. At the bench's 200 ps strobe period the pins then sat 86 µV from the staircase and stepped 132 µV off it at the next strobe (tt), against 25 µV at the 0.25 mV stage. The bench now strobes every 300 ps. In the core the strobes are 4 ns apart and the ring node is far stiffer than the bench's source.

## Junctions widened the pulse and the hold came late

With junctions on every device of the pulse generator, width 3 in its block check went from 27.11 to 29.81 ps (tt). The first steady-lock runs of the held-level flop (trim of 147 fins, 2-fin delay inverter) put inject above half of vdd from 49.0 to 79.8 ps, the hold 4.4 ps after the pulse centre and the null 4.09 ps late of the injection's zero. At -3 sigma (planted -14.1 mV, read back) the null moved -2.24 ps, 0.159 ps a mV, a compression of 2.42. The trim went to 187 fins, which brought width 3 back to 27.18 ps in the block check and moved the pulse centre 1.34 ps later against the strobe. The flop's delay and hold inverters went to 4/4 and 8/6 fins, which brought the hold 2.9 ps closer to the strobe (13.6 to 10.7 ps, flop alone) with the tail at 0.565 V when the switches open. In steady lock the pulse is then 28.0 ps wide and the hold sits 1.2 ps after its centre.

## Planted read-back lost its flip at 30 mV

The unit test that plants 30 mV on the typical flop (full stages, 2 mV then 0.25 mV and 0.05 mV) failed on the held-level flop: the 0.25 mV stage found no flip between 30.05 and 30.60 mV although the 2 mV stage had bracketed it, so the threshold moved by more than half a millivolt between stages. The quick read-backs of the steady-lock bench (13 to 16 mV, stages of 2 and 0.25 mV) did not stop. The charge the hold gates carry from one decision to the next is a likely cause, but it was not measured. The test stays in as a listed miss.

## Steady-lock bench gave no null at ss and ff

The steady-lock bench had only run at typical. At ss_0p665v_125c with nominal wire load its own calibration stopped in its code runs with two rising crossings in a window that needs three (2.6 CPU minutes). Given the settings of the loop's offset points instead (band 0, code 392 at ss and band 9, code 544 at ff), the runs with no offset planted stopped after the coarse ladder at both corners because the held walk was not monotonic in the held error (11.5 and 6.9 CPU minutes), so the fine ladder could not be aimed. At ss vddr sat 0.62 mV from its final value at the first probed edge. The unchanged circuits of dea4c8d stopped the same way at ff (5.1 CPU minutes), so the fault lies in the bench's coarse ladder away from typical rather than in the new flop. The cause was not found, and the flop's null at ss and ff is not measured.

## Inject trim at low N stopped in the free run

`make inject-trim` at typical with the trim at 187 fins and N = 16 and 24 stopped in both steady-lock runs with no fall of ring1 through ring2 after the free run's settling time (2.5 CPU minutes in all, presets included). The free run ended 0.1 ns after that time, shorter than a ring period at 4 to 6 GHz, so the window held no crossing. The free run now goes on for a ring period and a half (at least 0.1 ns). With that change both runs passed the free run and then stopped after the coarse ladder because the held walk was not monotonic in the held error (13.2 CPU minutes), as at ss and ff, so the coarse ladder of the steady-lock null has so far worked only at typical with N = 32. The null against the zero at N = 16 and 24 is not measured with the new flop. The N = 32 runs above used the shorter free run.

## Phase flop decides on held levels at the pulse centre

The sense flop now tracks ring1 and ring2 through two 4-fin nmos switches onto the gates of its input pair and holds them when its inner track node falls, so the aperture ends at the switches' turn-off and the latch decides on held levels. The input pair is eighteen 2-fin pmos copies a side and the latch six copies of each device, because the mismatch rule is per device. The core's dummies were rebuilt so that every ring node carries two flop inputs and one load like the dividers' input stages: a dummy flop input (the flop's clock chain and tail, a track switch and 36 fins of input gates) on ring0 and ring2, and three pmos gates on ring1 and ring2. The ring table's and buffer bench's stand-in loads take the same dummies from the core netlist. Every device of the flop, the pulse generator and the dummies carries its junction areas and perimeters.

The steady-lock bench (`make flop-lock`, band 4, code 397, width 3, N = 32, schematic) read the following at tt with nominal wire load. The planted offsets read back about 18 % above three sigma, because the quick sensitivity's input slope is low for the new cell, and the null is read within a bracket of 0.27 to 1.10 ps. β is the slope of the held correction against the held error over the five rungs of the fine ladder with no offset planted, all within 3.5 ps of the zero, so it is a rough figure.

| figure | StrongARM (dea4c8d) | held levels |
|---|---|---|
| inject above half of vdd | 42.9 to 70.6 ps | 52.1 to 80.0 ps |
| strobe, tail on | 46.9 ps, 52.4 ps | 54.2 ps, 63.8 ps |
| hold (track at half of vdd) | | 67.3 ps, 1.2 ps after the pulse centre |
| outputs 100 mV apart | 73.9 ps | 107.9 ps |
| flop spread, quick sensitivity | 11.3 mV | 4.49 mV |
| null moved for the planted offset | -6.59 ps (-33.4 mV), +4.68 ps (+33.4 mV) | -2.04 ps (-15.9 mV), +2.70 ps (+15.9 mV) |
| slope and compression against the slew of 15.2 mV/ps | 0.169 ps a mV, 2.58 | 0.149 ps a mV, 2.28 |
| null less the injection's zero, no offset | +0.75 ps | -0.98 ps |
| inject width in steady lock, β | 27.7 ps, about 1.06 | 28.0 ps, about 1.18 |

At three sigma (13.5 mV) the slope gives 2.0 ps, so the 2 ps target is only just met on the line and missed on the late side (+2.70 ps at 3.5 sigma, +2.3 ps scaled to three). Most of the gain came from the spread (11.3 to 4.49 mV), and the compression fell only from 2.58 to 2.28. The aperture, from the tail's turn-on at 63.8 ps to the hold at 67.3 ps, lies inside the conduction window, as the injection's zero requires, and with β near 1.2 the pulse compresses the pair's difference by about two there. A narrower pulse or a lower β would cut the compression, which S4 and Q2 of the design review hold back until the hold has room.

With doubled wire load at the same setting the quick sensitivity read 4.57 mV and the planted offsets read back at ±12.4 mV (2.7 sigma). The null moved -2.00 and +1.90 ps, 0.157 ps a mV and a compression of 2.38, about 2.2 ps at three sigma on the line. The pulse was 32.1 ps wide, the hold sat 0.3 ps after its centre, and with no offset the null lay 1.69 ps early of the zero. The ss and ff points are not measured (see the note above).

The flop and the dummies (with the first, 2-fin delay inverter) slowed the whole core's free-running ring at band 4, code 397 (tt, injection off, schematic) from 124.78 to 128.31 ps, 2.8 %. The three Cfix capacitors went from 27.4 to 25.4 fF, read from runs at 23.4 and 22.4 fF (1.8 ps a fF), which brought the period to 124.71 ps, and the steady-lock runs of the final flop read 124.71 ps there too. The same 3 ns free run costs 23.3 CPU seconds against 17.7 before (the flop has 86 devices against 30, and the dummies 18 against 3), and a steady-lock run costs 9.6 to 12.0 CPU minutes against 7.4 to 8.4.

With the whole-swing units the buffer bench (schematic, 30 seeds) reads, as mean less and plus three sigma, 46.67 and 53.77 % at ff with nominal wire and 46.62 and 54.02 % with doubled wire (commit 65f3bc0), 45.33 and 54.35 % at tt with nominal wire, 45.02 and 55.15 % at tt with doubled wire, 46.96 and 57.95 % at ss with nominal wire and 46.84 and 60.30 % at ss with doubled wire (commit d7241eb). duty_low is met everywhere, with 0.02 % to spare at tt with doubled wire, and duty_high misses at tt with doubled wire and at both ss points. The ring node is not the cause there: ring0 reads 48.5 to 50.3 % at tt (-40 and 125 °C) and 49.9 to 50.6 % at ss and 125 °C in every band. 8 GHz lies in two bands at each corner, at a low code in one and a high code in the other, and the output's nominal duty differs between the two by 0.9 to 1.8 % (48.9 and 50.4 % at tt with doubled wire, 52.0 and 53.8 % at ss with doubled wire), which follows vddr through the post-divider as the note on its duty describes. The seeds' sigma is 1.25 to 1.5 % at tt and 1.6 to 2.0 % at ss, so three sigma alone is 3.8 to 6.0 % of the 5 % on each side. The fix lies in the output path (its dependence on vddr at the two codes and its spread), not in the ring (Output duty spread and its slope with vddr, below).

## Output duty spread and its slope with vddr

We split the spread with one device at a time. At ss, 125 °C and doubled wire load (band 1, code 861, vddr 0.5725 V, schematic, commit 2ab6ec3), each of the 65 devices that the seeds shift was run at +10 and -10 mV alone. Half the difference is its share, and the sum of the shares times each seed's values gives the seeds' duty within 0.1 % (correlation 0.9986, sigma 1.91 % against 1.90 % measured). Taken as a root sum of squares, the shares give:

| group | sigma for 10 mV a device |
|---|---|
| ring stage devices (6) | 1.67 % |
| post-divider (49) | 2.13 % |
| output buffer (10) | 0.96 % |
| all | 2.87 % |

The 30 fixed seeds happen to draw 1.90 % of the 2.87 % expected. The largest single devices were the post-divider's first stage (Ni1n 1.02 %, Ni1p 0.90 %), the output gate's clock devices (Non1 0.95 %, Nop2 0.81 %) and the ring stages (0.46 to 0.87 % each). The output gate was sensitive because clk came through two 2-fin select gates and swung only 0.06 to 0.57 V at ss, where the gate added 5.3 % of duty against 1.0 % at tt.

The mean was split by the duty of each node at its own mid-swing (the buffer bench's deck, nominal circuit, schematic, with the copies below and the single restore of commit 2f50b05). Between the two codes that reach 8 GHz at ss with doubled wire load (vddr 0.5405 and 0.5717 V), the step from ckv to c1 moved 1.79 of the output's 1.98 %. The restore's trip point is fixed in vdd while ckv is centred at vddr/2, and in a trial with sharper edges on ckv (the second stage at four times the first) it still moved 1.47 %.

The fix is made at both causes:

- Every device that the mismatch rule treats as one is split where it shaped the edge. Each ring stage device is six parallel copies of 24 (PMOS) or 16 (NMOS) fins, each with its own junctions. The post-divider's input stages, level restores and output gate clock devices, and the buffer's first two stages, are single-fin copies at the old totals, and the buffer's third stage is two copies a side. The first stage keeps its 3:2 fins, so ring0's gate load is unchanged.
- The select gates on the divide-by-1 path are 6 fins, so clk swings fully.
- A second level restore takes ckr and drives c1 through one more vdd inverter. Its trip error with vddr has the opposite sign, and at a quarter of the drive on c1 (2:2 fins against 6:6 from ckv) the slope cancels. In the buffer bench with doubled wire load the nominal duty now moves -0.06 % at ss and +0.31 % at tt between the two codes, against +1.80 and +1.51 % at 2ab6ec3.
- The copies' junction sidewalls add about 1.0 µm of perimeter to each ring node. With the kit's default sidewall capacitance (3.2 fF for the stage junctions on ring0), that is 0.5 fF a node, which was taken from the fixed capacitance (14.3 to 13.8 fF on all three nodes).

The buffer bench at the six points (schematic, 30 seeds, 161 devices shifted a seed, netlist of commit 7cd3045):

| corner | wire | lowest code: mean, sigma | highest code: mean, sigma | duty_low | duty_high |
|---|---|---|---|---|---|
| ss | 1 | 49.91 %, 1.16 % (band 0, code 241) | 49.86 %, 1.21 % (band 1, code 839) | 46.24 % | 53.48 % |
| ss | 2 | 50.43 %, 1.30 % (band 0, code 258) | 50.34 %, 1.35 % (band 1, code 862) | 46.31 % | 54.37 % |
| tt | 1 | 48.66 %, 1.11 % (band 3, code 80) | 48.98 %, 1.04 % (band 4, code 541) | 45.32 % | 52.08 % |
| tt | 2 | 48.76 %, 1.18 % (band 3, code 89) | 49.10 %, 1.09 % (band 4, code 559) | 45.22 % | 52.38 % |
| ff | 1 | 49.11 %, 0.89 % (band 8, code 157) | 49.46 %, 0.81 % (band 9, code 734) | 46.43 % | 51.90 % |
| ff | 2 | 49.15 %, 0.90 % (band 8, code 184) | 49.52 %, 0.83 % (band 9, code 809) | 46.44 % | 52.00 % |

Both rows are met at every point, but thinly at tt on the low side (0.22 % with doubled wire, 0.32 % with nominal wire) and at ss on the high side with doubled wire (0.63 %). The nominal duty sits 1.4 to 1.7 % higher at ss than at tt, mostly from the output gate and the second vddr stage, and the seeds' mean lies 0.3 to 0.4 % under the nominal at every point, which is the draw of these seeds on the new devices. Each point cost 3.0 to 3.5 CPU minutes.

The ring bench was rerun at commit 4275e56 (schematic) at the points that bound the ring rows. At ss, 125 °C and doubled wire load the top of band 0 is 9.128 GHz (9.082 GHz before) and the header drops 150.3 mV at code 0. At ff, -40 °C and nominal wire load the slowest bottom is 3.835 GHz and the least overlap 36.8 % (3.836 GHz and 36.9 % before). At typical the range is 2.079 to 13.784 GHz with 47.5 % least overlap, and every divider count is exact. ring0's own duty reads 49.5 to 50.6 % at ss and 48.3 to 50.2 % at ff in every band and code. The three points cost 3.1, 4.9 and 3.8 CPU minutes.

The restore-tap fault, made anew against this post-divider (the restore from ckv takes ckr), reads duty_high at 61.94 % at tt with nominal wire load (means 53.53 and 55.92 %, sigma 2.25 and 2.01 %), so the buffer bench still catches it.

## Split devices alone pulled the output duty low

With the copies and the wider select gates but a single restore from ckv, the buffer bench read duty_low at 43.33 % at ss and 43.15 % at tt, both with doubled wire load (sigma 1.02 to 1.27 %, netlist of commit 2f50b05). The sharper clk removed the output gate's 5 % lift at ss, the restore still moved the duty 1.65 to 1.94 % between the two codes, and every mean fell to 46.5 to 49.1 %. The second restore from ckr fixed the slope and brought the means to 48.7 to 50.4 %.

## Restore sized towards the NMOS lifted the duty 12 % at ss

A trial with the restore from ckv at 4:8 fins (PMOS to NMOS) moved the output's nominal duty from 49.8 to 62.1 % at ss and from 47.3 to 54.4 % at tt. Its PMOS sits on vdd with its gate only at vddr when off, so it is still partly on and the trip point moves steeply with the ratio. The restore is kept at equal fins, and the centring is left to the second restore's share.

## Equal restores reversed the slope

With the restores from ckv and from ckr at equal drive (3:3 each), the output's nominal duty moved -1.43 % at ss and -0.58 % at tt between the two codes, and sat 1 to 5 % high. The restore from ckr goes through one vdd inversion more and weighs about twice its share, so it now takes a quarter of the drive on c1.

## Merged sense path, ring and output path: first runs

The three changes (whole-swing band units with tie-offs, the held-level flop, the output path in parallel copies) were merged with the fixed ring load at 11.8 fF a node, the flop's 2.0 fF taken out with the units' 13.1 fF and the stage copies' 0.5 fF. Each loop point below is one run of the loop bench at commit 71f0f1f (schematic, integrator in d_cosim, six points side by side, none under signoff).

| point | null less zero (model) | β | LSB at 8 GHz | entry, start | highs of 16 | hold | spur | walk | step agreement | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, no offset | +1.12 ps | 1.38 | 1.356 MHz | 011, 545 | 8 | 0.996 ps | -40.9 dBc | 1.20 ps | 5.2 % | 28.6 |
| tt, wire 1, +3 sigma | +3.62 ps | 1.41 | 1.356 MHz | 111, 540 | 16, not balanced | 0.657 ps | -29.3 dBc | 4.38 ps | 5.6 % | 30.7 |
| ss, wire 1, -3 sigma | -1.67 ps | 1.21 | 1.073 MHz | 011, 791 | 8 | 0.516 ps | -37.8 dBc | -1.41 ps | 8.6 % | 30.2 |
| ss, wire 1, +3 sigma | +1.24 ps | 1.21 | 1.073 MHz | 010, 784 | 15, not balanced | 0.656 ps | -34.9 dBc | 2.54 ps | 4.6 % | 29.9 |
| ff, wire 2, +3 sigma | +2.55 ps | 1.17 | 0.640 MHz | 111, 892 | 8 | 0.390 ps | -33.0 dBc | 2.80 ps | 2.1 % | 32.4 |
| tt, wire 2, -3 sigma | stopped in the correction curve | | | | | | | | | 7.0 |

- The null now moves 1.2 to 3.6 ps with the planted offsets, and the three balanced offset points meet the spur (-33.0 to -37.8 dBc against -32 dBc) and the hold (0.39 to 0.66 ps). The typical hold of 0.996 ps has no margin: β rose from 1.05 to 1.38, because the lighter ring nodes (junctions and whole-swing units in place of the fixed load) let the same 48-fin switch pull harder, and each correction overshoots by 0.38 of the error.
- At tt with +3 sigma and at ss with +3 sigma the start was a whole LSB or more below the balance, and the integrator's sixteenth of an LSB a cycle did not reach it within the window. The entry's boundary comes from the single-pulse curve's null, and with the held-level flop that null and the null in steady lock differ more than before; not yet measured at these points.
- At tt with doubled wire load and -3 sigma the crossing flop read single points high or low near both edges of its window (at -25.5 and +36.3 ps from the strobe, where the pulse pulls ring1 by 30 to 46 ps), because it now holds ring0 and ring1 at the pulse centre. The curve's window is now the run of high points about the injection's zero, the narrower window, with the misreads beyond it counted and printed.
- A loop point costs 28.6 to 32.4 CPU minutes against 15.2 to 18.0 before, from the flop's 86 devices in two instances, their dummies and the ring's 334 devices, so the thirteen points alone need about 400 CPU minutes.

The model bench at 71f0f1f with the measurement fixes of a73a055 and 8d27c56 locked within 3.29 to 4.88 µs at tt, ss and ff with doubled wire load (2.4 % to spare at ff), and at ff with nominal wire load five of nine runs found no lock within 10 µs: the curve put the flop's null between 16.8 and 25.4 ps against a zero at 10.4 ps, at least 6.4 ps late, and the runs at N = 32 timed out. The power bench at tt with doubled wire load stopped on vddr moving 1.1 to 1.4 mV over its window, because its first pulse, aimed at the old null, left an error of 13.5 ps that β of 1.4 turned into an alternation (-1.6, +21.1 and +2.0 ps after the strobe); the bench now lets two more reference cycles pass before its window. The buffer bench at the six points met duty_low (45.26 to 46.48 %) and duty_high (51.89 to 54.34 %).

## Injection switch narrowed against β

With the lighter ring nodes of the merged ring and flop, the 48-fin switch gave β of 1.17 to 1.41 (loop points at 71f0f1f), the typical hold had no margin (0.996 ps), the power bench at tt with doubled wire load settled into an alternation of its error about the zero (-1.6, +21.1 and +2.0 ps after the strobe over three cycles with the DAC frozen), and at ff with nominal wire load the model bench's runs at N = 32 found no lock within 10 µs. A 36-fin switch (and its off copy on ring0) was tried without any retrim (model bench, schematic, wire load 1 unless given): β reads 1.27 at tt, 1.03 at ss and 0.96 at ff (1.10 at ff with doubled wire load), every run locks, within 4.04 µs at tt, 3.50 µs at ss, 3.75 µs at ff and 4.23 µs at ff with doubled wire load, and the power bench at tt with doubled wire load passes (1.312 mW, errors -1.7, +18.0 and +8.9 ps). The flop's null then lies 2.5 ps (tt), 1.7 ps (ss), 3.8 ps (ff) and 2.6 ps (ff, doubled wire) late of the zero in the single-pulse curve, so the inject trim must be set again before the loop points are rerun.

With the 36-fin switch, `make inject-trim` at tt with N = 32 (steady lock, schematic, band 4, code 510) read the null 0.74 ps late of the zero with the trim at 227 fins (hold 1.11 ps after the pulse centre), and stopped at 207 fins because the flop's sign was not monotonic in the static error. The trim stays at 187 fins until N = 16 and 24 and the corners are read.

The typical loop point with the 36-fin switch and the trim left at 187 fins (loop bench, schematic, one run, not under signoff) entered at 000, started at 504 and balanced with 9 of 16 high, hold 0.995 ps, count error 0, spur -31.7 dBc with a walk of 3.33 ps (the null 2.4 ps late of the zero), step agreement 4.2 %, 28.7 CPU minutes. The hold is still at the limit, so the narrower switch alone does not give it room.

## Inject trim at 227 fins and the thirteen loop points

With the 36-fin switch the typical loop point balanced at the 187-fin trim with the null 2.4 ps late of the zero, a walk of 3.33 ps at balance, a spur of -31.7 dBc and a hold of 0.995 ps. `make inject-trim` had read the null 0.74 ps late in steady lock at 227 fins (tt, N = 32), so the trim went to 227 fins (commit beec636). Each figure below is one run of a bench at beec636 outside signoff (schematic), eight to eleven runs side by side on the 8 cores.

| point | null less zero (model) | β | LSB at 8 GHz | entry samples, start | highs of 16 | hold | spur | walk | step agreement | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, no offset | -0.1 ps | 1.20 | 1.428 MHz | 011, 509 | 8 | 0.819 ps | -47.7 dBc | -0.47 ps | 7.2 % | 25.6 |
| tt, wire 1, -3 sigma | -1.9 ps | 1.18 | 1.428 MHz | 000, 511 | 8 | 0.998 ps | -36.1 dBc | -1.87 ps | 10.2 % | 32.9 |
| tt, wire 1, +3 sigma | +1.6 ps | 1.19 | 1.428 MHz | 011, 506 | 8 | 0.851 ps | -37.3 dBc | 1.79 ps | 6.6 % | 27.9 |
| tt, wire 2, -3 sigma | -3.0 ps | 1.20 | 1.365 MHz | 000, 551 | 9 | 0.922 ps | -30.9 dBc | -3.46 ps | 9.9 % | 27.4 |
| tt, wire 2, +3 sigma | -0.6 ps | 1.23 | 1.365 MHz | 000, 547 | 9 | 0.955 ps | -43.8 dBc | -0.70 ps | 7.7 % | 32.4 |
| ss, wire 1, -3 sigma | -0.8 ps | 0.96 | 1.136 MHz | 000, 735 | 13, not balanced | 0.706 ps | -43.9 dBc | -0.28 ps | 5.3 % | 31.2 |
| ss, wire 1, +3 sigma | +1.5 ps | 0.94 | 1.136 MHz | 001, 732 | 8 | 0.740 ps | -36.7 dBc | 1.76 ps | 8.4 % | 27.7 |
| ss, wire 2, -3 sigma | -4.9 ps | 1.09 | 1.086 MHz | 000, 790 | 8 | 0.717 ps | -29.98 dBc | -3.50 ps | 7.1 % | 31.3 |
| ss, wire 2, +3 sigma | -2.2 ps | 1.08 | 1.086 MHz | 000, 786 | 9 | 0.793 ps | -37.1 dBc | -1.56 ps | 4.2 % | 31.3 |
| ff, wire 1, -3 sigma | -0.3 ps | 0.93 | 0.743 MHz | 000, 762 | 15, not balanced | 0.443 ps | -61.5 dBc | -0.07 ps | 1.6 % | 34.7 |
| ff, wire 1, +3 sigma | +1.8 ps | 0.93 | 0.743 MHz | 111, 758 | 1, not balanced | 0.330 ps | -37.2 dBc | 1.73 ps | 4.1 % | 35.0 |
| ff, wire 2, -3 sigma | -0.9 ps | 0.95 | 0.675 MHz | 100, 860 | 9 | 0.369 ps | -45.4 dBc | -0.65 ps | 2.7 % | 34.1 |
| ff, wire 2, +3 sigma | +1.1 ps | 0.95 | 0.675 MHz | 111, 855 | 8 | 0.326 ps | -41.7 dBc | 1.02 ps | 1.4 % | 34.2 |

- The typical hold fell from 0.995 to 0.819 ps as the walk at balance fell from 3.33 to 0.47 ps, and the typical spur went from -31.7 to -47.7 dBc.
- Every point counted exactly 16 N ring cycles, and ten of the twelve offset points balanced. At those ten the hold is met (0.326 to 0.998 ps, thinly at tt with nominal wire load and -3 sigma) and so is the step agreement (1.4 to 10.2 %). The spur is met at nine, and at ss with doubled wire load and -3 sigma it reads -29.98 dBc, where the null lies 4.9 ps early of the zero.
- One trim cannot centre the null at every corner. In the single-pulse curves of the model bench at N = 32 the null lies +0.50 ps (tt), -1.26 ps (tt, doubled wire), +0.45 ps (ss), -3.79 ps (ss, doubled wire), +0.68 ps (ff) and +0.59 ps (ff, doubled wire) from the zero. The ±3 sigma offset then adds 1.5 to 2 ps on either side.
- The entry cost 2.4 to 3.2 CPU minutes a point against about 2 planned, and a whole point cost 25.6 to 35.0 CPU minutes, within the architecture's 30 to 36 for the slower machine. The thirteen points add up to 406 CPU minutes.

The other benches at beec636: the model bench locks every run at all six points, worst 4.396 µs at ff with doubled wire load (12.1 % to spare), with jitter estimates of 0.341 to 0.592 ps (worst tt, doubled wire). The power bench reads 1.289 mW at tt and 1.312 mW with doubled wire load. In the buffer bench duty_low reads 45.27 % (tt), 45.21 % (tt, doubled wire) and 46.06 % (ss, doubled wire), and duty_high 52.08, 52.37 and 54.35 %. Those three points are the thinnest of the six at 71f0f1f, so they were the ones rerun. The ring bench reads a top of 9.213 GHz at ss with doubled wire load, and a bottom of 3.827 GHz with 38.2 % least overlap at ff with nominal wire load. In band 0 at ss with doubled wire load the drift from 4 to 40 ns is -0.082 LSB.

## Entry and window read opposite signs at one code

Three loop points at beec636 did not balance, and in each the cause is the same. The hold window read one sign at the code where the entry's three held pulses had read the other, with the ring delay the same within 0.01 ps.

- At ff with nominal wire load and +3 sigma the entry read 111 at code 758 (ring delay 51.93 to 51.98 ps). The window went to 759 for one cycle and then read 15 lows at 758, with the ring delay at 51.94 ps.
- At ff with -3 sigma the entry read 000 at 763 (50.60 to 50.67 ps). After two cycles at 762 the window read 15 highs at 763, at 50.67 ps.
- At ss with nominal wire load and -3 sigma the entry read 000 at 736. The window read 13 highs of 16 at 736.

At a fixed code the loop holds the phase still, so the flop was given the same phase and decided differently. Its decision near its null therefore depends on more than the phase it reads. The likely causes are charge that the hold gates carry from one decision to the next, or a NAND latch that keeps its previous state when the StrongARM has not resolved. Two other faults point the same way: the planted read-back lost its flip at 30 mV, and the steady-lock ladder's held walk was not monotonic in the held error. The cause was not measured.

Where such a band is as wide as an LSB's walk (0.36 ps a cycle at ff with nominal wire load), a one-bit loop dithers over more than two codes. At a sixteenth of an LSB a cycle, it then reads one sign for most of a 16-cycle window. The fix starts with a measurement of the flop alone, in steady lock at ff: staircases up and down through the null, and the input difference at which the decision follows the previous one. Then the hold gates are reset to a common level, or the NAND latch is cleared, before each decision. Neither is built. The three points stay failed in the loop bench, and the loop rows stay on the pending list.

## Flop's block check left behind by the held-level flop

`make checks` at commit 84f774f (typical) ran the divider, post-divider, buffer and pulse generator decks, and then stopped in the sense flop's deck (7.8 CPU minutes in all), because its null sweep did not bracket the flip. The deck was written for the StrongARM. It strobes every 200 ps and places its crossing ramps about the strobe, while the held-level flop decides at the hold, two gates after the strobe, and its hold gates need 300 ps between strobes to settle (Sampler bench pins unsettled after a decision). The cause is that the cell changed and its check did not. The fix is to rewrite the deck with the sampler bench's strobe period and with ramps placed about the hold; it is not made. The pulse generator's deck read width 3 at 23.9 ps with the 227-fin trim, and the other three settings all at 12.9 ps.

## Ring table read vddr one period after a band change

The sign-off run of 88543f8 stopped the ring bench at ff, 125 °C and nominal wire load. vddr moved 1.06 mV over band 0's window at code 1023, one ring period after the chained run had stepped from band 1 to band 0, against the bench's 1 mV. At that corner band 0 at the top code draws the most current, and the header's time constant is still running a period after the load steps. With doubled wire load the same window read 0.93 mV, once the longer dwell of a first fix had moved band 0 into a run of its own, where it still followed a band change from the run before. Every window that follows a band change, within a run or from the run before, now waits two periods (wenlix/tuning.py, BAND_SETTLE_PERIODS). The ring bench at ff and 125 °C then reads 0.21 mV (nominal wire) and 0.42 mV (doubled wire) at most over any window: top 16.39 and 16.32 GHz, bottom 2.60 and 2.58 GHz, least overlap 44.7 and 45.5 %, divider count error 0, 4.4 CPU minutes each (schematic, outside signoff). The loop bench's tables hold one band a run after a settling segment, so they do not change.

## Parallel copies run as one device

A loop point cost 25.6 to 35 CPU minutes on the developers' machine and 50 to 58 with every core busy on the fourth review's machine, where the thirteen points would not end within CI's 100 minutes. Most of that is BSIM-CMG evaluation, and the cells hold many identical parallel copies (six of each ring stage device, the flop's 18 input and 6 latch copies a side, the output path's copies). Every whole-core deck, the ring table's deck and the flop decks now pass their cells through `wenlix/parallel.py`, which writes each set of devices alike in every field (cell, nodes, model, l, nfin, junctions) as its first device with m set to the set's size. A device with a delvtrand or an m of its own, or on a continuation line, stays as written, so the planted flop keeps its shifted devices apart. The core then evaluates 745 devices instead of 951. Setting `WENLIX_PARALLEL_APART=1` gives the decks as written.

A 2 ns run of the whole core with one reference edge (tt, band 4, code 512, 100 steps a ring cycle, two runs side by side) took 19.4 CPU seconds merged against 23.9 as written. Both runs took the same 1622 time points, and no node differed by more than 0.06 mV (ring nodes 0.002 mV, flop outputs under 0.001 mV).

The typical loop point was run at commit 44e1afa both ways side by side, with a third point beside them and other work on the machine (schematic, tt, nominal wire, outside signoff):

| stage | as written | merged |
|---|---|---|
| ring table | 1.40 | 1.08 |
| correction curve | 4.16 | 2.98 |
| entry, free run at two codes | 0.97 | 0.81 |
| entry, two held pulses | 1.89 | 1.42 |
| hold window and steps | 20.75 | 15.65 |
| whole point | 29.22 | 21.99 |
| a transistor reference cycle | 0.943 | 0.711 |

All figures are in CPU minutes. The figures did not move: hold 0.8187 ps, count error 0, spur -47.73 dBc (-47.74 as written), walk -0.472 ps, 8 of 16 high, step agreement 7.15 %, start at 509 with entry samples 011, the same as the sign-off run of 88543f8. At ss with doubled wire load and -3 sigma the merged point read hold 0.717 ps, spur -29.98 dBc, walk -3.505 ps, 8 of 16 high, step agreement 7.09 %, start at 790, as at beec636, in 23.66 CPU minutes (1.42 of them for the flop's spread).

- The saving is 25 %, short of the third that the budget needs. The entry came down from 2.85 to 2.23 CPU minutes, of which 1.42 are its two held pulses beyond the lead.
- The step response was not moved into the entry. The entry's three held pulses are the only pulses outside the hold window, and its last sample picks the start's side. At the typical point the entry code lies 0.06 LSB from the boundary, so the held error sits a few hundredths of a ps from the null, while a 10 ps step on the first pulse still leaves about 0.4 ps at the third with β at 1.2. One step at most could go there, which would save 2 of the 24 cycles (1.4 CPU minutes here, 3.4 at 1.7 a cycle).
- Every loop point now prints its CPU minutes by stage and the cost of one transistor reference cycle, and `tools/bench_cpu.py` projects the loop points' wall time at 1.7 CPU minutes a cycle beside the measured one.

## Three width settings gave one width

The pulse generator's check at 84f774f read 12.9 ps at settings 00, 01 and 10. Settings 00 and 01 gave no pulse at all. The 227-fin trim on inject_b slowed inject_b so much that the short pulses at 00 and 01 never took inject through half of vdd (peaks of 11 and 114 mV at tt and 15 and 76 mV at ss with nominal wire load, and only at ff with doubled wire load did setting 01 cross, for 5.7 ps). The deck's measures had a start but no end, so at 00 and 01 they found the next pulse that crossed, at setting 10, and printed its width three times. At ss with nominal wire load setting 10 was a 7.8 ps runt as well. At 147 fins the narrow settings already barely opened the switch (Narrow pulse widths lost their correction), and the check did not fail when they stopped crossing.

The new check looks for each edge from just before its own reference edge and stops with an error when an edge lands outside that period. The trim load is gone (below), so every setting now swings inject to the rail.

## Strobe on the pulse centre by matched copies

The injection's zero sits near the centre of the inject pulse, and the flop's aperture ends at its hold, when its inner track node falls. The pulse generator now places both by matched copies instead of trimmed gate loads.

- The width line is four equal segments, each an inverter loaded by the switched gates of the two width bits. A fifth segment (line0) ahead of it gives both lines the same input edge. The pulse starts from line0 and ends from the line's last node (late), so its width is four segment delays.
- The strobe line is two more segments with the same loads, driven from line0. The strobe therefore starts half a width after the pulse's leading edge at every corner, wire load and setting.
- Each edge of the pulse passes through its own copy of the flop's clock chain (strobe to strobe_b to delay to track, with the flop's device sizes and the gate loads on each node). Each copy carries a rising step, as the flop's chain carries the strobe, so inject's two edges reach the switch one flop delay late, as the hold follows the strobe. A 3-input NAND of the two track copies and inject_en drives inject through the 12-fin inverter as before.
- The strobe path copies the edge buffer and the inject gate, with the enable tied on and scaled by 1.5 to the flops' 54 fins of clock gate. A self-timed release ends the strobe about 106 ps after it starts at tt, so the track switches are open no longer than with the trimmed cell. The strobe runs whenever ref does.

The cell has 85 devices against 42. Ncap_match and the strobe's width loads Ncap_s0 and Ncap_s1 are removed, and with them `make inject-trim`, benches/inject_trim.py and wenlix/trim.py, as there is no trim left to set.

The check (`make checks`, benches/check_pulse_generator.sp) drives ref from a source with 15 ps edges through an inverter, loads inject with the ring's 36-fin switch between two nodes near the quarter-vddr crossing, and loads strobe with both sense flops and the core's dummy clock chain. It runs each setting for two pulses and measures the second. The width is the time inject is above half of vdd, the centre is the midpoint of those two crossings, and the hold is the phase flop's track node falling through half of vdd. Settling is the change of the hold less the centre from the first pulse of a setting to the second, and read under 0.01 ps at every point.

Before, with the trimmed cell of 55cceb1 and the check of b6a39e5 (schematic). Each entry is the width and the hold less the centre, in ps, and "none" a setting whose pulse never took inject through half of vdd, with its peak.

| corner | wire load | 00 | 01 | 10 | 11 | strobe high |
|---|---|---|---|---|---|---|
| tt | 1 | none (peak 11 mV) | none (peak 114 mV) | 13.4, +2.74 | 24.0, +1.65 | 100 to 106 ps |
| tt | 2 | none (peak 24 mV) | none (peak 315 mV) | 19.0, +1.11 | 28.5, +0.48 | 104 to 111 ps |
| ss | 1 | none (peak 15 mV) | none (peak 76 mV) | 7.8, +5.97 | 23.5, +3.93 | 155 to 165 ps |
| ss | 2 | none (peak 40 mV) | none (peak 237 mV) | 20.8, +2.70 | 31.4, +1.65 | 165 to 173 ps |
| ff | 1 | none (peak 12 mV) | none (peak 275 mV) | 13.9, +1.55 | 23.4, +1.19 | 67 to 72 ps |
| ff | 2 | none (peak 18 mV) | 5.7, +3.75 | 16.9, +0.74 | 25.9, +0.58 | 69 to 74 ps |

After, with the cell of 6f78709 and the same check (schematic).

| corner | wire load | 00 | 01 | 10 | 11 | strobe high |
|---|---|---|---|---|---|---|
| tt | 1 | 15.1, +0.61 | 19.1, +0.07 | 22.9, -0.29 | 26.2, -0.49 | 106 ps |
| tt | 2 | 16.3, +0.33 | 20.3, -0.22 | 24.1, -0.59 | 27.4, -0.82 | 108 ps |
| ss | 1 | 20.9, +0.91 | 25.4, +0.29 | 29.6, -0.16 | 33.3, -0.44 | 149 ps |
| ss | 2 | 22.9, +0.46 | 27.4, -0.18 | 31.6, -0.65 | 35.4, -0.96 | 152 ps |
| ff | 1 | 11.1, +0.59 | 15.1, +0.07 | 18.8, -0.25 | 21.9, -0.41 | 69 ps |
| ff | 2 | 11.8, +0.43 | 15.8, -0.10 | 19.5, -0.42 | 22.7, -0.60 | 71 ps |

- Every setting now gives a pulse, and the four widths rise at every point. Setting 11 reads 26.2 ps at tt against 24.0 ps before, but the widths now follow the gate delay over the corners (33.3 ps at ss, 21.9 ps at ff, nominal wire), where the trimmed cell's setting 11 stayed at 23.4 to 24.0 ps.
- The hold less the centre lies within +0.91 and -0.96 ps over the 24 points, against +0.48 to +5.97 ps at the settings that gave a pulse before. The ±1 ps target is met with little to spare at ss (setting 00 with nominal wire load, setting 11 with doubled wire load). The offset at the centre of that spread is set by the size of the strobe gate's switching pair (13 fins against 12), a fixed choice that moves every point alike. The crossing flop's hold lies 0.11 to 0.13 ps ahead of the phase flop's at every point.
- The hold less the centre falls by about 0.1 ps for every ps of width at every corner. The lines are not the cause: at tt with nominal wire load the strobe line's delay is half the width line's within 0.07 ps at every setting (from line0 to half, and from line0 to late, cell of 6f78709). The loss is in the inject gate. Its three-high stack of 8 fins does not finish pulling inject_b down within a short pulse, so inject_b's low time is 3.9 ps shorter than the gap between the two track copies at setting 00 and 2.0 ps shorter at setting 11. A trial cell with 12-fin stacks kept that gap, but the stack then fought the pmos while the trailing track copy fell, which added about 4.8 ps to every width, and the slope fell only to 0.07 ps a ps. A two-high gate, with the enable moved ahead of it, is the next thing to try.
- The strobe's high time is 106 and 108 ps at tt, 149 and 152 ps at ss and 69 and 71 ps at ff (nominal and doubled wire load), against 100 to 106, 104 to 111, 155 to 165, 165 to 173, 67 to 72 and 69 to 74 ps before, and it no longer changes with the setting. It is no longer than before at any point at setting 11. The strobe now drives only the flops and the dummy chain, without the trimmed cell's release and hold gates.
- With inject_en low, inject stays under 6.3 mV and the strobe still reaches the rail.
- The check costs 1.06 to 1.27 CPU minutes a point against 0.57 before, from its longer run (ten pulses) and the larger cell.
- The chain copies tie the tail's copy to vdd, where the flop's tail sits on vddr, because vddr is not a port of the cell. The copies follow the flop's clock chain of 55cceb1, and a change to that chain must be made in both cells.

`make probe` (the whole core's free run at tt) runs with this cell and cost 36.3 CPU seconds, against 37.4 in the review's run of 5fe3e7d. These figures come from the block check, not from steady lock. The null less the zero at the six points (T2's test), β at the four widths and the loop points are still to be read on this cell.

## One chain copy shortened the narrow pulses

The first version passed the whole pulse through one copy of the flop's clock chain. The chain's strobe_b rises through a 6-fin pmos against 54 fins of gate, so a short pulse did not reach the rail inside the copy and came out narrower, with its centre early. At tt with nominal wire load the hold less the centre moved from -0.77 to -2.47 ps over widths of 15.0 to 29.8 ps, and from +0.58 to -2.46 ps over 10.4 to 27.6 ps with smaller segments (schematic, trial cells on 55cceb1 in the check of b6a39e5). Each edge now has its own chain copy, which carries a full step.

## Strobe line with a faster first edge

With the two lines driven straight from the early inverter, the first segment of each saw a sharp edge and the rest saw segment edges. The width line has three segments of the slower kind and the strobe line one, so the strobe grew by less than half the width and the hold less the centre moved from -2.02 to -3.48 ps over 14.8 to 29.0 ps (tt, nominal wire, trial cell). The shared segment line0 ahead of both lines brought that to +0.85 to -0.25 ps.

## Strong inject gate stretched the pulse

With 16-fin stacks in the inject NAND (against 8) the 4-fin pmos had to lift inject_b while the slowly falling track copy still held the stack partly on, which added 7.8 ps to every width at tt (trial cell), and the matching 24-fin stack in the strobe path stretched the strobe to 140 ps. The stacks stay at 8 and 12 fins.

## Block check of the held-level flop

The flop's block check is now `benches/check_sense_flop.py` (wenlix/flop_check.py), run by `make checks` after the other block decks. It strobes the flop with the pulse generator at width 3 from a reference with 15 ps edges through 1 kΩ, with the other flop's clock inverter and the core's node dummies on the strobe. The inputs are driven through 2 kΩ and 10 fF at a quarter of vddr and stepped 0.6 ns before each strobe, one strobe a nanosecond. Every small input (2, 0.5, 0.1 and 0.05 mV, both signs) follows a 20 mV decision of the opposite sign and, separately, of the same sign. The vddr levels are those of band 4 at codes 0, 256, 512, 768 and 1023, read from a chained run of the ring and header with both flops and the dummies on the ring nodes. The same run, repeated with the strobe held high, gives the ring's period with the track switches open.

The check prints, for each level:

| figure | meaning |
|---|---|
| band_mv | largest input magnitude decided wrong with either prior (0: every input down to 0.05 mV right) |
| wrong, followed_previous | wrong decisions, and those that kept the previous decision |
| resolution_mv | latch output difference at the strobe's fall for 0.1 mV |
| clock_to_sample_ps | strobe to sample, the slowest 20 mV decision |
| kick_mv | largest move of either input within 300 ps of the strobe |
| switches_open_ps | track switches open, longest over the strobes |
| input_settle_uv, hold_settle_uv | input against its source, and hold node against its input, 10 ps before each strobe |

The held-level flop of 55cceb1 reads as follows (schematic, nominal wire load). vddr is band 4's level at the code. The inputs and hold nodes settled to within 6 and 30 µV before every strobe. The track switches are open for 76.5 ps at ff (not recorded at tt and ss in these runs).

| corner | code | vddr (V) | band (mV) | wrong | resolution (mV) | clock to sample (ps) | kickback (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.5588 | 0.5 | 6 | 17.1 | 96.1 | 11.2 |
| tt | 256 | 0.5828 | 0.1 | 4 | 205 | 81.7 | 11.7 |
| tt | 512 | 0.5995 | 0 | 0 | 433 | 74.1 | 12.0 |
| tt | 768 | 0.6119 | 0 | 0 | 487 | 69.4 | 12.1 |
| tt | 1023 | 0.6215 | 0 | 0 | 524 | 66.3 | 12.0 |
| ss | 0 | 0.5217 | 0 | 0 | 462 | 99.0 | 10.1 |
| ss | 256 | 0.5452 | 0 | 0 | 518 | 90.5 | 10.0 |
| ss | 512 | 0.5619 | 0 | 0 | 547 | 85.5 | 9.9 |
| ss | 768 | 0.5744 | 0 | 0 | 566 | 82.2 | 9.9 |
| ss | 1023 | 0.5841 | 0 | 0 | 578 | 79.9 | 9.9 |
| ff | 0 | 0.5937 | 20 | 16 | 1.5 | none | 13.7 |
| ff | 256 | 0.6185 | 2 | 8 | 3.0 | 80.7 | 13.8 |
| ff | 512 | 0.6356 | 2 | 8 | 7.1 | 70.2 | 14.0 |
| ff | 768 | 0.6482 | 0.5 | 6 | 20.8 | 62.9 | 14.2 |
| ff | 1023 | 0.6579 | 0.1 | 4 | 61.2 | 58.9 | 14.4 |

Every wrong decision kept the previous one, as T1 of the review found. At ff and -40 °C the flop fails at every code, and at code 0 it never flips even for 20 mV. At tt it fails below about code 400. ss at 125 °C passes everywhere, because the hot devices are fast enough on its low vddr. The three corners cost 3.4, 3.0 and 2.7 CPU minutes.

The ring's period at band 4 with the switches closed and open (strobe held low and high) reads:

| corner | code | closed (ps) | open (ps) | faster open |
|---|---|---|---|---|
| tt | 0 | 143.50 | 138.42 | 3.5 % |
| tt | 512 | 124.67 | 120.47 | 3.4 % |
| tt | 1023 | 116.54 | 112.73 | 3.3 % |
| ss | 0 | 214.93 | 198.09 | 7.8 % |
| ss | 512 | 183.29 | 170.88 | 6.8 % |
| ss | 1023 | 168.97 | 157.06 | 7.0 % |
| ff | 0 | 90.87 | 88.10 | 3.0 % |
| ff | 512 | 80.66 | 78.38 | 2.8 % |
| ff | 1023 | 76.37 | 74.31 | 2.7 % |

The ring runs 3 to 7 % fast while the switches are open, two to five times the 1.4 % estimated in U1 of the review. With the strobe held high both tails are on, so part of the difference may come from the input gates' capacitance with the pair conducting, not from the switches alone. At ss with the strobe high vddr sat 2 to 4 mV above its level with the strobe low (the tails draw from vddr), and at code 0 it still moved 2.6 mV over the window, so that row is unsettled.

## Flop on vdd decides over the whole vddr range

The held-level flop kept its last decision at low vddr because its tail, input pair, latch and buffers ran on vddr. Below about 0.6 V at tt, and at every code at ff and -40 °C, the latch had not resolved by the strobe's end, so neither set nor reset reached the SR latch (block check above). The tail, the input pair, the latch and the output buffers now run on vdd, whose level does not move with the code. The clock chain (clock, delay and hold inverters and their loads), the track switches, the device sizes and the copies (18 a side in the pair, 6 of each latch device) are unchanged, so the flop still has 86 devices. The vddr port stays for the core's instances and is not used inside. The core's dummy tail and dummy input gates moved to vdd with it, so the three ring nodes stay equally loaded (4-fin track switch and 36 fins of input gate each).

Block check at de97ce0 (schematic, nominal wire load), band 4's vddr at each code:

| corner | code | vddr (V) | band (mV) | resolution (mV) | clock to sample (ps) | kickback (mV) | switches open (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.5588 | < 0.05 | 700 | 46.1 | 20.2 | 113 |
| tt | 256 | 0.5828 | < 0.05 | 700 | 46.7 | 19.9 | 113 |
| tt | 512 | 0.5995 | < 0.05 | 700 | 47.1 | 19.7 | 113 |
| tt | 768 | 0.6119 | < 0.05 | 700 | 47.4 | 19.5 | 113 |
| tt | 1023 | 0.6215 | < 0.05 | 700 | 47.7 | 19.4 | 113 |
| ss | 0 | 0.5217 | < 0.05 | 665 | 62.7 | 16.4 | 168 |
| ss | 256 | 0.5452 | < 0.05 | 665 | 63.1 | 16.1 | 168 |
| ss | 512 | 0.5619 | < 0.05 | 665 | 63.5 | 15.9 | 168 |
| ss | 768 | 0.5744 | < 0.05 | 665 | 63.8 | 15.7 | 168 |
| ss | 1023 | 0.5841 | < 0.05 | 665 | 64.1 | 15.6 | 168 |
| ff | 0 | 0.5937 | < 0.05 | 734 | 34.5 | 24.8 | 76.6 |
| ff | 256 | 0.6185 | < 0.05 | 734 | 35.1 | 24.2 | 76.6 |
| ff | 512 | 0.6356 | < 0.05 | 733 | 35.6 | 23.9 | 76.6 |
| ff | 768 | 0.6482 | < 0.05 | 732 | 36.0 | 23.6 | 76.6 |
| ff | 1023 | 0.6579 | < 0.05 | 731 | 36.3 | 23.4 | 76.6 |

Every input down to 0.05 mV was decided right with both priors, and the latch has the full vdd swing when the strobe falls, so the SR latch is set only from a resolved state. The switches stay open as long as before (76.5 against 76.6 ps at ff), since the chain did not change. The ring's periods with the switches open and closed are those of the table above to 0.01 ps at tt and ss and ff. The check cost 4.2, 3.8 and 4.4 CPU minutes.

The kickback onto the 2 kΩ inputs rose from 10 to 14 mV to 16 to 25 mV, because the tail now lifts the pair's channels from 0.7 V rather than from vddr while the switches still connect the hold gates to the ring. A smaller tail or a tail turned on through a slower edge would cut it, at the cost of some of the speed gained. Neither is tried.

## Flop deck crawled at some vddr levels

The first block-check runs of the flop on vdd took up to ten times as long as those of the flop on vddr. At vddr 0.5828 V (tt) the solver took 0.24 ps steps through every low phase of the reference, 17062 points for 8 ns, while no recorded node moved by more than 0.1 mV there. Gear integration cut this only in part. With abstol raised from 1 pA to 10 pA the same deck took 1288 points for 2.5 ns, as on vddr. The flop check now runs at abstol 10 pA. The before figures above were taken at 1 pA and have not been rerun at 10 pA.

The quick sensitivity of the flop on vdd (tt, schematic, 85 CPU seconds) gives a spread of 4.88 mV against 4.49 mV on vddr, with 0.26 mV of hysteresis. The largest share now comes from the track switches (2.63 mV for 10 mV of delvtrand on one switch), whose charge lands on the hold gates as they open, and then the latch pmos (0.63 mV each). The planted read-back at 30 mV, listed as a miss on the flop on vddr (Planted read-back lost its flip at 30 mV), now passes, so its test is no longer marked as expected to fail. The whole-core probe (`make probe`'s free run, tt, band 4, code 512) reads the ring at 8.005 GHz for 25.3 CPU seconds.

## Correction curve left a 40 ps gap at typical

The first typical loop point with the flop on vdd and the pulse generator's matched copies (38982a9, make loop outside signoff) stopped in its correction curve, which left 29.7 ps of the 125.3 ps period unmeasured against a fifth of it. The crossing window's later edge lay between 29.5 and 69.1 ps, and its three aimed edges shared one run. The first met its aim at 39.4 ps, and the next two landed at 37.5 and 19.8 ps against aims of 49.3 and 59.2 ps, because each was planned from corrections interpolated across the gap that the earlier edges had just entered. The round's fill, aimed at 49.3 ps, met the ring at 7.7 ps. A gap still open after the aimed rounds now gets a run of its own, up to two, whose single edge meets the ring where it is planned (wenlix/injection.py). A point whose rounds close every gap runs no extra run, so its figures do not move.

## Null against the zero with the matched copies

The model bench's single-pulse curves with the matched copies (38982a9, outside signoff, schematic) read the flop's null against the injection's zero as follows.

| point | null (ps) | zero (ps) | null less zero (ps) | beta |
|---|---|---|---|---|
| tt, nominal wire | 10.18 | 12.10 | -1.92 | 1.199 |
| ss, doubled wire | 14.07 | 18.48 | -4.41 | 1.043 |
| ff, nominal wire | 8.15 | 9.20 | -1.05 | 0.893 |
| ff, doubled wire | 7.78 | 9.81 | -2.03 | 0.953 |

The block check puts the hold within ±1 ps of inject's centre at half of vdd at all six points and four widths, yet the null lies 1.0 to 4.4 ps early of the zero. The zero is the conductance-weighted centre of the pulse, and the switch conducts only while inject exceeds the ring level by a threshold, which at ss and with doubled wire load cuts more of the slower rising edge than of the falling one. The spread over these four points is 3.4 ps, against 4.5 ps over six with the 227-fin trim, and every point is early, so a fixed delay of about 2.7 ps on the strobe's copy would centre it within ±1.7 ps. The copies do not yet match the switch's threshold, so ±1 ps is not met. The next step is a copy of the injection switch's gate threshold in the strobe path, so that the hold follows the conduction window rather than the half-vdd crossing.

## Loop points with the flop on vdd and the matched copies

The loop bench ran at nine points outside signoff at 986b4a3, one ngspice run a point and eight points side by side (schematic, integrator in d_cosim). Every point balanced on its one start, the three that read opposite signs at one code before among them.

| point | start | highs of 16 | hold (ps) | spur (dBc) | walk (ps) | step agreement | null less zero (ps) | CPU min |
|---|---|---|---|---|---|---|---|---|
| tt, no offset | 511 | 8 | 0.741 | -36.04 | -1.94 | 3.9 % | -1.44 | 23.1 |
| tt, wire 1, -3 sigma | 513 | 9 | 0.790 | -31.51 | -3.29 | 11.5 % | -3.18 | 25.6 |
| tt, wire 1, +3 sigma | 508 | 9 | 0.805 | -50.73 | +0.31 | 8.3 % | +0.09 | 25.4 |
| tt, wire 2, -3 sigma | 552 | 9 | 0.694 | -29.24 | -4.28 | 8.7 % | -4.11 | 25.5 |
| ss, wire 1, -3 sigma | 740 | 9 | 0.553 | -31.02 | -3.41 | 16.0 % | -4.04 | 25.0 |
| ss, wire 2, -3 sigma | 790 | 9 | 0.566 | -28.78 | -4.41 | 22.5 % | -5.07 | 23.9 |
| ff, wire 1, -3 sigma | 767 | 8 | 0.462 | -36.91 | -1.76 | 1.2 % | -1.99 | 27.4 |
| ff, wire 1, +3 sigma | 761 | 8 | 0.422 | -49.24 | +0.41 | 1.9 % | +0.32 | 27.9 |

The null less zero is the fitted null of the point's own correction curve, with the planted offset, less its zero. At +3 sigma it lies within 0.3 ps of the zero and at -3 sigma 2.0 to 5.1 ps early, so the spread of the flop's offset adds to a systematic early null and the spur misses at the two -3 sigma points with the earliest null. The typical hold came down from 0.819 to 0.741 ps and its spur went from -47.7 to -36.0 dBc, with the walk at balance from -0.47 to -1.94 ps.

At ss with doubled wire load and -3 sigma the step agreement reads 22.5 %. After the -10 ps step the second pulse corrected +3.49 ps on transistors against +0.65 ps in the model, while the first pulses agree within 0.5 ps. The cause was not measured.

The point at tt with doubled wire load and +3 sigma stopped after its transistor cycles with 33 output edges in one reference cycle. Its output edges lay within a fraction of a ps of the reference edges, so an edge fell on either side of the cycle boundary from cycle to cycle. Each cycle's boundary for the walk and the count now lies midway between output edges, placed by the circular mean of the delay from each reference edge to the next output edge (wenlix/balance.py, boundary_shift). Read again from that run's own waveforms with the new boundary, the point gives a hold of 0.84 ps, a count error of 0 and a spur of -37.6 dBc (the reference edges there were read from the waveform, not the driven ones, so these are close but not the bench's figures).

## Loop run low in the DAC's range

One run outside signoff at 986b4a3 set N = 29 and band 4 at typical (WENLIX_LOOP_RATIO and WENLIX_LOOP_BAND), which puts the code at 114, in the lowest quarter of the DAC's range, with vddr at 0.569 V. It entered at 114 and balanced with 8 of 16 high over codes 114 and 115, count error 0, spur -38.7 dBc, walk -1.57 ps and step agreement 11.1 % (schematic, 25.4 CPU minutes). The hold reads 1.49 ps, because one LSB at code 114 is 2.5 MHz at 7.25 GHz against 1.43 MHz at code 511, and the hold is about one LSB's walk change over β. The header's compressive curve therefore needs a finer step at low codes before the hold meets 1 ps there, which the loop rows at N = 32 do not read.

## Attempts on the reference spur

1. 6de9a83: StrongARM flop, spur -22.2 to -31.7 dBc.
2. 71f0f1f: held-level flop, 48-fin switch, trim 187, -29.3 to -40.9 dBc at five points, two unbalanced.
3. beec636: 36-fin switch, trim 227, -29.98 dBc at worst, three points unbalanced.
4. 986b4a3: the flop on vdd and the strobe on the pulse centre by matched copies, no trim. Every point run balances, and the worst is -28.78 dBc at ss with doubled wire load and -3 sigma, because the null lies early at every point.

The fix still open is a strobe path that follows the switch's conduction window rather than inject's half-vdd centre, with a fixed delay of about 2 ps as its first part. The analysis does not show the row out of reach.

## Loop point cost with the merged devices

The merge of identical parallel devices cut the typical point from 29.22 to 21.99 CPU minutes with the old cells, run with about seven points beside it (44e1afa). The pulse generator's matched copies took its cell from 42 to 85 devices. In the sign-off run of 368f4e5 on a clean clone, with eight points side by side, a loop point cost 29.4 to 35.4 CPU minutes and a transistor reference cycle 0.90 to 1.05 CPU minutes, so the loop took 422 CPU minutes and all benches 565 against the printed budget of 480. The whole run took 89 minutes of wall time (spec points 72, faults 16), the probe read 26.8 CPU seconds, and at 1.7 CPU minutes a cycle the thirteen loop points alone would take 101 minutes on seven cores. The step response still runs four cycles after the hold window, because the entry's held pulses decide the run's side, and the steps a ring cycle stay at 100, because the pilot at twice the steps has not been cleared. The cut of a third is not reached.

## Entry above the balance at ss with doubled wire load and +3 sigma

In the sign-off run of 368f4e5 this point estimated the boundary at code 788.2. The entry held 788 for three pulses and read 1, 0, 0, so the run started under 787, and the window then read 1 high of 16 at 787. The balance therefore lay more than an LSB under the estimate, and the bench failed the point with no figure, as it should. The estimate takes the correction at the flop's null from the fitted curve, and here the null lies 3.3 ps from the zero (15.11 against 18.38 ps), where the correction is largest. An error of 0.55 ps in it is one LSB of walk at ss. The point balanced at beec636, when the null lay nearer the zero. The cause was not measured. The fix is the null on the zero, as for the spur, or an entry that holds a second code where the held samples are mixed.

## Off band units and alike header units run as one

The sign-off run of 3129b04 did not end within CI's 120 minutes: with the machine slower than at 368f4e5 (probe 33.3 CPU seconds against 26.8), a loop point cost 39.1 to 46.4 CPU minutes and a transistor reference cycle 1.24 to 1.38, the specification's points took 95 minutes and the fault reruns 26. Where a deck holds a setting still, much of the core sits in one state, and the whole-core decks (`wenlix/core.py`, `deck`) now run such parts as one:

- The ring's units that a static band leaves off. Their switches are off, their plates tied to vss and their enables at one level, so each off unit's enables and plates are shorted to the first off unit's, and each ring node's off switches and tie-offs become one device with the sum of their fins and junctions. The units differ in size, so this rests on BSIM-CMG scaling with nfin: an 11-fin and a 12-fin device in parallel against one of 23 fins agreed to six digits in drain current and in capacitance (ASAP7 typical models, a DC point and an AC point at 1 GHz). The off units' decoders stay, and drive the shared enable together. Band 4 leaves 11 units off (the ring's devices 334 to 214 before the copies merge), band 1 leaves 14 and band 9 six.
- The header's unary units whose thermometer bits are alike through the run. The 15 units are alike (a two-fin driver and 32 stacks of four 60 nm devices), so a set of units held at one level is alike in every node, and the set runs as one unit with the sum of the multipliers. A deck's static sources give the sets directly. The transistor loop's code comes from the logic, so its deck runs alike the units that stay at one level for every code within 32 LSB of the held code, and the run fails if the logic drove a code outside that span (read mid-cycle after each timed edge and at the end). The integrator moves the code one LSB a cycle at most, so a 24-cycle run stays inside it.

At band 4 and code 511 the whole core runs 535 devices instead of 756. `WENLIX_PARALLEL_APART=1` still gives the decks as written.

Checks, each a run of this session (schematic, tt unless given):

- A 2.3 ns free run of the whole core from uic (band 4, code 512, 100 steps a ring cycle), the probe's deck as written against both merges: the same 1856 time points, a ring period 0.0006 ps shorter (124.9287 against 124.9293 ps), so the walk moves 0.02 ps a reference cycle, and the crossings 0.06 ps apart at the run's end from the start-up. No node differed by more than 1.2 mV, on the ring nodes while that 0.06 ps shift crosses an edge, and vddr by 0.10 mV. The header merge alone moved the period by less than 0.00001 ps.
- The typical loop point with the off units merged against as written, side by side with two other runs beside them (tt, nominal wire, outside signoff): hold 0.7460 against 0.7406 ps, spur -35.95 against -36.04 dBc, walk -1.961 against -1.941 ps, displacement 0.925 against 0.927 ps, step agreement 3.90 against 3.88 %, count error 0 and start code 511 in both, with the same codes cycle by cycle. The entry's boundary moved from 511.089 to 511.063.
- ss with doubled wire load and -3 sigma, off units merged (band 1), against the same point in the sign-off run of 3129b04: hold 0.5629 against 0.5657 ps, spur -28.77 against -28.78 dBc, walk -4.417 against -4.412 ps, step agreement 22.42 against 22.50 %, start code 790 in both.

| stage, typical point | as written | off units merged |
|---|---|---|
| ring table | 1.39 | 1.37 |
| correction curve | 6.10 | 4.60 |
| entry, free run at two codes | 1.02 | 1.06 |
| entry, two held pulses | 2.64 | 2.09 |
| hold window and steps | 29.03 | 22.99 |
| whole point | 40.27 | 32.18 |
| a transistor reference cycle | 1.319 | 1.045 |

All figures are CPU minutes of the two runs side by side. The ring table's chained runs change band within a run, so they keep every unit.

A third run of the typical point, with the header's alike units merged as well (units 0 to 6 and 8 to 14 at code 511), gave the same figures to the last printed digit as the run with the off units alone (hold 0.7460 ps, spur -35.95 dBc, walk -1.961 ps, step agreement 3.90 %, the same codes cycle by cycle), and its code check passed. It started 50 minutes after the other two and ran beside a changing load, so its 27.90 CPU minutes (0.818 a transistor cycle) are not set against theirs; the sign-off run of this landing gives the loaded cost.
