Design review
=============

Wenlix multiplies a 250 MHz reference by N = 16 to 32 in a three-stage inverter ring that runs on vddr, the output of a 10-bit PMOS header DAC. At every reference edge a short pulse turns on an NMOS switch between ring1 and ring2, and a held-level sense flop on vdd tracks the same pair and holds it when its track switches open. The strobe starts half a width after the pulse through a copy of the width line, and inject passes through copies of the flop's clock chain, so the hold follows the pulse's centre over corners, wire loads and widths. The injection's zero is the conductance-weighted centre of the pulse, and the flop's null still lies 1 to 4.4 ps early of it in the single-pulse curves (model bench, schematic). A slow integrator of the flop's sign trims the DAC, which keeps the free-running ring at N·fref, and the injection corrects phase only. Calibration runs a band search, a DAC search and a beat search with injection off before acquisition and tracking (Wenlix architecture, Normal operation).

The plan was reviewed twice before design work, by working concrete failing cases through it, and the plan now carries every fix. The first closed loop was then reviewed once more, by rerunning its benches and reading its waveforms. No limit of the Wenlix specification was eased. The first 19 rows come from the first review, the next six from the second and the next seven (L1 to L7) from the review of the first closed loop, and the last eight from the review of the corner landing (R2, R4, R5, R6, R9) and its findings on the revised plan (P2, P3, P4). R1 and R8 have rows of their own (R1 mended with the sense path, R8 mended). The review of the third landing and its findings add S1, S2, S5, S6, S8 and Q1, Q3, Q4, and S7 needs no fix. The last rows, R3, R7, P1, P5, S3, S4 and Q2, came with the sense path, the whole-swing band units and the output path in parallel copies. The review of the fourth landing adds T1 to T4 and its findings U1 to U3 and U5, which came with the flop on vdd, the pulse generator's matched copies and the loop bench's merged devices. Where the part that covers a row is not built yet, the row says "comes with" that part, and the part stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Flop null off the injection zero
     - The flop compared ring1 with ring2 while the injector pulled ring0 down, which left the flop's null 26 to 31 ps from the injection's zero. The standing walk gave a spur of -24 to -15 dBc against -30 dBc. An early edge got no correction, and step_agreement missed by about 75%.
     - high
     - The injector is an NMOS switch between ring1 and ring2, neutral where they are equal and correcting both ways. The inject and strobe signals leave one NAND output through matched drivers, and a gate load on the inject branch sets the flop's null on the correction's zero. The model uses the measured correction curve c(e) instead of one β.
     - Injection bench at N = 32, which prints the flop's sign change against the correction's zero (1.5 ps budget) and the slope each side. The N = 16 and 24 sweeps come with the model. The loop run gives reference_spur, and step_agreement comes with the model.
   * - Band gap out of reach
     - The band search kept the band just below the target, which can sit one band step and one count above it, while mid code reached only 0.8 step up. At N = 25 the top code stopped 44 MHz short, the DAC sat at the rail and the search repeated for ever.
     - high
     - The search keeps the nearer of the two bracketing bands, and the DAC spans at least 1.8 band steps. A rail loss moves one band instead of repeating the search.
     - Logic bench case band_gap_step, which steps the target by 0.2% across a band gap in the typical plant table, each target locking and holding. The same case runs at every N on the ss and ff fitted tables, where two ff runs are listed misses of the bench.
   * - Injection outside its hold range
     - The search could end 126 MHz off, past fref/2, while injection holds only about β·fref/4 (19 MHz at β = 0.3). The flop's sign then beat with a mean near zero, the fine steps had no direction and lock_time failed.
     - high
     - A beat search with injection off counts the flop's sign changes over 64 cycles (2 MHz resolution) and takes the direction from two codes 16 LSB apart. Injection is turned on only within 4 MHz, and lock is budgeted at 700 cycles (2.8 µs).
     - Logic bench beat cases (45, 64, 95 and 126.5 MHz off on each side at N = 16 and 32, with ring noise) and wrong_crossing (slope scaled to 0.6).
   * - Lock detector blind to a beat
     - A 64-cycle count resolves only 125 MHz at N = 32, and a ring beating 50 MHz off read 64 in 60% of windows and was flagged locked. The switch can also hold (N ± ½)·fref. A divider edge inside the synchroniser's window read 63 or 65 and flagged a false loss.
     - high
     - Lock needs a count of 128 ± 1 over 128 cycles. A neighbouring harmonic then reads at least 4 away and a half harmonic at least 2 away at N = 32. Injection stays off until the ring is within 4 MHz.
     - Logic bench cases beat_50mhz and half_harmonic, which must not read as lock. The divider edge swept through the synchroniser's window is in the sequencer testbench (make logic-control-tb).
   * - DAC toggle breaks the hold
     - The integrator toggles between two codes every 5 to 12 cycles, and every 16-cycle window contains a toggle. At β = 0.3 and 2 MHz per LSB the delay spread 2 to 3 ps against 1.0 ps.
     - high
     - A budget line holds (1−β)/β times the drift of one LSB to 0.6 ps at N = 32. This sets β at 0.6 or more, the local LSB within 1.5 times the average and an integrator gain of 1/16 LSB a cycle or less.
     - Loop run at typical, which prints the DAC codes visited in its hold window beside hold_error_ps. The model's reproduction of the spread comes with the model.
   * - Readers on vdd skew the duty
     - With 150 mV of header drop ring1 swings to 0.585 V around 0.29 V, while a stage on vdd trips near 0.37 V. The near-sine node then gives about 42% duty before mismatch, and duty_low failed.
     - high
     - Every reader of a ring node has its first stage on vddr, and the three ring nodes carry equal loads.
     - Comes with the buffer bench (8 GHz at the lowest and highest codes that reach it, every corner, 30 seeds). The built blocks already place every ring reader's first stage on vddr.
   * - Rail guard against coverage test
     - At ss and N = 32 the top code gave 8.005 GHz, and lock sat within 16 codes of the rail. Lock was flagged, lost after 256 cycles and flagged again without end. At 7.96 GHz the coverage count still read 128 in some window phases, and no fail cause was set.
     - medium
     - A rail loss needs the integrator saturated and asking for more for 256 cycles, and then moves a band or sets the fail cause. The ring reaches 8.0 and 4.0 GHz at codes 1023−G and G. The coverage test is set by the coverage margin row below.
     - Logic bench cases rail_guard_8005 (holds 4000 cycles) and rail_guard_7960 (fail cause within 5 µs). The bring-up harness case comes with the bring-up code.
   * - Transistor loop too slow to settle
     - Below 2 MHz of bandwidth the integrator needs 96 to 256 cycles to absorb the sampler offset. An 80-cycle run read an unsettled loop, and a run long enough took 36 to 90 minutes a corner against 30.
     - high
     - The specification's two-run form. A 600-cycle settling run in the Verilator harness with the fitted model is followed by about 36 transistor cycles from its code and integrator state, and each figure names its run.
     - Timed pilot of 5 cycles at 50, 100 and 200 steps a ring cycle (step choice). Loop run at typical from a preset band and code, with 12 settling cycles and a 16-cycle hold window. The two-run form comes with the harness and the model.
   * - CI time undercounted
     - Three corners, two wire loads and two offsets, with the blocks remeasured on every loop run and one fault rerunning the model bench, came to about 310 CPU minutes. A 2-core machine could not finish within 120 minutes.
     - medium
     - The offsets are the corner param offset_sigma, which signoff runs side by side, and the loop remeasures only what its settling run needs. CI is held to 200 CPU minutes, and a bench over its share is made shorter, never skipped.
     - CI prints the CPU minutes of each bench.
   * - Ring range and divider speed
     - At ff and -40 °C the 0.85 capacitor scale and the +5% supply lift a 3.3 GHz typical floor to about 3.9 GHz before the faster devices are counted. The fastest setting then nears 12 GHz, where the divider must still count for the band search.
     - medium
     - The ring is designed for 3.0 to 11 GHz at typical. The divider_count row holds the divider to an exact count at the ring's fastest and slowest settings at every corner.
     - Ring bench (divider_count row), at both temperature ends and both wire loads.
   * - Stopped reference
     - A stopped reference left ``locked`` high.
     - low
     - A watchdog clocked by the divider flags it.
     - Logic bench case reference_stop.
   * - Gray counter at reset
     - The Gray counter in the divider domain has no clock while the ring is stopped.
     - low
     - It is reset asynchronously.
     - Icarus reset test in the logic bench (logic.reset_unknowns).
   * - Base device at reset
     - The always-on base device of the header DAC kept the ring running at reset, where it must be stopped.
     - low
     - The ``enable`` input gates the base device too.
     - Built in the header DAC, where ``enable`` drives the base device's gate driver.
   * - RATIO write restarts the search
     - A write to RATIO that changes only the post-divider or the width restarted the search and cost a relock.
     - low
     - Such a write leaves the search alone.
     - Logic bench case post_change, which also checks that the search is not restarted.
   * - Gain shift raises the bandwidth
     - The gain shift in TRACK could raise the loop bandwidth above 2 MHz.
     - low
     - The shift is clamped.
     - The 3-bit gain shift field cannot raise the step above 1/16 LSB a cycle. The model bench prints the tracking bandwidth and the clamp at each corner.
   * - Unary unit mismatch
     - A 64-LSB unary unit built as one device has about 1.4 LSB of mismatch.
     - low
     - Every unit is at least 8 devices, and the header DAC is built with eight.
     - Seeded DNL check in the tests and `make dnl`, schematic, typical, vddr held at 0.59 V: with 128 devices a unit (commit db1852d) no seed of 20 steps down by more than one LSB, worst -0.62 LSB, 0.177 LSB sigma at the unit boundaries. With eight devices a unit 11 of 20 seeds failed (see R8).
   * - Phase between injections
     - A G(z) sampled at the injections leaves out the phase built up between them.
     - low
     - The model integrates that phase in continuous time.
     - Comes with the noise half of the model.
   * - Wide pulse at ss
     - A 48 ps pulse at ss approaches half of the 125 ps period at 8 GHz.
     - low
     - Every pulse width is checked against the ring period.
     - Injection bench (make injection) at every width, N = 32. Widths 0 and 1 give almost no correction at this landing and stand on the pending list.
   * - No noise in the model cards
     - The model cards have no noise section, and flicker falls back to the BSIM-CMG defaults.
     - low
     - None is possible within the kit. Every random jitter figure is labelled an estimate.
     - Comes with the model.
   * - Harmonic trap after the DAC search
     - At N = 16 a band giving 4.15 GHz at mid code reads 16 counts, the target, in about 40% of 16-cycle windows. A DAC search ending 150 MHz high lets the beat search alias to 17·fref, injection holds it there and the 128-cycle count reads 136. Lock is never flagged, and the integrator never saturates to move a band.
     - high
     - All four DAC bits use 64-cycle windows, and the beat search starts 32 LSB above the DAC search's result. This adds about 96 cycles, and lock takes about 3.2 µs.
     - Logic bench case harmonic_trap.
   * - Flop balance in a short run
     - A transistor run started from the model's settled code moves at most 1.5 LSB in 24 cycles. With a 5 ps flop-null offset in the core against 1 ps in the model, it reads -35 dBc where the true spur is -28.9 dBc.
     - high
     - The transistor flop's signs must balance within the lock threshold over the hold window. Otherwise the start code is shifted the way they ask and the run repeated, and the bench fails if they never balance.
     - The typical loop bench fails unless the flop's signs balance over its hold window, and so does each offset point. In make loop-points of commit 3f2c97a three of twelve points balanced and five did not within three starts, because the start moves by whole codes while the integrator's fraction stays (pending list).
   * - Capture at the wrong crossing
     - The ring1 and ring2 nodes cross twice a period, and injection can capture the crossing of opposite flop sign, where the integrator drives the frequency away. At N = 16 and β = 0.6 the ring escapes after about 60 cycles, and lock takes about 6.8 µs against the specification's 5 µs.
     - high
     - The ring0 node is sampled with the same strobe, and injection is turned on only at the wanted crossing. The DAC is offset by a few LSB while it waits.
     - Logic bench case wrong_crossing. The crossing flop is in the core, and the circuit fault that swaps its inputs is caught by lock_time. The settling runs of three offset points (make loop-points, commit 3f2c97a) show the wait's first pulse landing 26 to 45 ps past its window when its offset moves the phase later, so this finding is open again (pending list, reference_spur).
   * - Coverage margin rejects 8 GHz
     - At ss, -40 °C and N = 32 the top code gives 8.05 GHz and meets the range row. The coverage count at code 991 needs 130 counts (8.125 GHz) with the 2-count margin, and the rate is rejected.
     - medium
     - Coverage is tested at codes 0 and 1023 without a margin, and borderline cases are left to the beat search. A range failure is reported only when no usable code is found in an end band.
     - Logic bench cases out_of_range and rail_guard_8005.
   * - Good code rejected by the beat check
     - A ring random walk of about 1.5 ps a reference cycle crosses the flop null about four times in 64 cycles (8 MHz), and extrapolating from 80 MHz away can miss by about 8 MHz. The check then rejects the code after all three windows are spent, and only a timeout follows.
     - high
     - After a failed check the search is repeated from the new code within the 5 µs limit, and sign changes that reverse within a few cycles are ignored. The model's lock runs include ring noise.
     - Logic bench case good_code (ring walk of 1.5 ps a cycle).
   * - Lock held after the reference stops
     - The logic, ``out_enable`` and the register port are clocked by the reference. When it stops, ``locked`` stays high and the free-running ring drives the port.
     - high
     - The divider-clocked watchdog clears ``locked`` asynchronously, sets ``fault`` and gates the output. They are released synchronously once the reference returns and relock completes.
     - Logic bench case reference_stop, which returns the reference at eight phases across a ring period.
   * - L1. One DAC step decides the hold
     - One LSB was about 2 MHz at 8 GHz, about 1 ps of drift a reference cycle, and one code step in the 16-cycle window gave 1.054 ps at the middle pulse width. Equal 14.4 fF band units gave band steps of 16% near 8 GHz, so the header had to span about 24% of the frequency.
     - high
     - Fifteen graded band units behind a thermometer decoder give even band steps (about 12% at typical, 9.5 to 13.5% over corners, because the ring must also reach 8 GHz at ss and 125 °C and 4 GHz at ff and -40 °C), and the header spans 1.4 to 1.5 band steps. One LSB at 8 GHz is now 1.58 MHz at typical (band 4, code 396), about 0.79 ps of drift a cycle, not the planned 1.25 MHz.
     - Ring bench (band_overlap, dac_monotonic) and the typical loop bench at balance. lock_hold at the offset points, make loop-points of commit 3f2c97a: 0.627 and 0.803 ps where the signs balanced at ff and tt, 1.461 ps at ss, where the local LSB is largest, so this finding stays open at ss (pending list, lock_hold and dac_lsb_8ghz).
   * - L2. The loop balanced 8.5 ps off the injection's zero
     - The injection bench probed 0.7 ns after a cold start, before vddr settled, and its 56-fin inject trim was chosen from that figure. In the locked loop the flop's null sat about 8.5 ps from the injection's zero, and at balance the typical loop read hold 1.012 ps and a spur of -23.7 dBc.
     - high
     - Every bench that probes the core checks and prints that vddr has settled within 1 mV. The inject trim is now 147 fins, set against the settled null at ff, tt and ss, and the flop's inner nodes are cleared between decisions so that single-pulse and steady-lock nulls agree within 0.2 ps.
     - correction_curve (single pulse, settled) and steady_lock in the injection bench, at every width and at N = 16, 24 and 32 (make injection). The typical loop bench at balance prints the walk, the pulse's displacement and the spur. The sampler bench (make sampler, nominal wire load) puts three sigma of the flop's offset at 2.4 ps at tt and 2.0 ps at ff, over the 1 ps budget. The spur at ±3σ, make loop-points of commit 3f2c97a: -31.4 dBc at ff, +3σ, and -28.8 and -27.6 dBc at the other two points that balanced, with the null moved 4 to 13 ps by the planted offset, so the fix of a calibrated strobe stays open (pending list, reference_spur and sampler_offset).
   * - L3. The beat search was blind to large beats
     - A beat 64 to 126.5 MHz off reverses the flop's sign every cycle or two, so a filter of quick reversals discarded every change and injection was turned on far outside its hold range.
     - high
     - Reversals are filtered only at a raw count of 8 or fewer, and a fifth DAC-search bit of 32 LSB starts the beat search within about 95 MHz.
     - Logic bench beat cases at 45, 64, 95 and 126.5 MHz on each side at N = 16 and 32 with ring noise, and the logic fault that filters at every count.
   * - L4. A returning reference injected at a random phase
     - The watchdog left inject_en set, so the first returning pulse met the ring at any phase and could capture the wrong crossing.
     - medium
     - The watchdog also clears inject_en asynchronously, and relock goes through a beat check at the stored code and the crossing wait.
     - Logic bench case reference_stop at eight phases across a ring period.
   * - L5. CI time
     - The ring bench cost 11 CPU minutes a point at 18 points, and the whole run about 880 CPU minutes as planned against 200. CI's CPU print left out runs that stopped early.
     - high
     - Each bench simulates only what its rows read, and every bench prints its CPU minutes at exit, children and early stops included.
     - CI prints each bench's CPU minutes. The .ci/run of commit 828f7e6 on a clean clone printed 431 CPU minutes for the benches against 200 and took 121 minutes of wall time, so the buffer bench was left out of the CI configuration; the run of the next landing still passed CI's two hours. With the divider counted from a preset state, the ring table's decks, the divider runs and the loop's balance sweeps side by side, the typical loop started at its dither boundary and the other benches below its priority, the .ci/run of commit 43a7c99 printed 274 CPU minutes and took 86 minutes. The run of b489284 printed 326 with the offset points running beside it. This finding stays open on the pending list (ci_cpu).
   * - L6. The loop's step against the pilot's rule
     - The pilot compared cycle-to-cycle delays, which picked 200 steps a ring cycle, while the figures themselves agreed within 0.03 ps at 100 steps.
     - low
     - The pilot compares the loop's own figures at its step and at twice the steps, within 0.1 ps.
     - make pilot at the fixed code 397: 50 steps a ring cycle moved the walk by 4.08 ps and the spur by 15.5 dB against 100, so the loop stays at 100 steps. The buffer bench's duty bounds agreed within 0.05 % at 50 and 100 steps at typical, so it runs at 50. The comparison at balance at 200 steps is still open (loop_step).
   * - L7. The behavioural swap was not finished
     - The loop was closed on transistors directly, and no record says which block's first cut moved the lock point.
     - low
     - None needed for the product. The settling runs use the model in the harness.
     - None.
   * - R2. The crossing wait carried the phase past its window
     - The wait's fixed 12-LSB offset moved the phase 13 to 24 ps a cycle, and the first pulse came two cycles after the strobe that saw a window 23 to 33 ps wide, 26 to 45 ps past it at the other crossing.
     - high
     - The wait's offset is sized from the beat search's own pair of codes to the smallest whole LSB that moves the phase at least twice the largest accepted beat (3.9 ps a cycle at N = 32, 7.8 ps at N = 16). The offset is dropped on the strobe that sees the window, and injection starts only if the first strobe taken without the offset still sees it; otherwise the wait resumes reversed with half the step.
     - Logic bench cases crossing_step_4ps to crossing_step_24ps toward a 23 ps window (every first pulse at the wanted crossing, 12 seeds each in the harness), the harness test of the 24 ps case, and the settling runs of the loop points in CI.
   * - R4. Benches oversubscribed CI's cores
     - The ring points each started several ngspice runs side by side, the machine ran at a load of 15 to 17, and the typical loop point started 17 minutes into the run.
     - high
     - The limits list the loop rows first. Under signoff every bench runs one ngspice at a time (wenlix.spice.workers); make targets outside signoff still use the free cores.
     - The clean-clone .ci/run's wall time and each bench's CPU minutes in the closing note.
   * - R5. The loop never ran at the slow and fast corners in CI
     - The loop bench returned at once at the twelve offset points under signoff, so the spur, hold, count and step rows were judged nowhere in CI, and the buffer bench was out of the configuration.
     - high
     - Every loop point, typical included, runs in the two-run form under signoff: the flop's spread at offset points, a two-band scan and one band's table in chained runs scaled by the curve's free run of the core, the correction curve with two aimed rounds that start from the free run's end state, the settling run in the harness and 22 transistor cycles from the settled level. The buffer bench is back in the configuration at 18 CPU minutes for six points.
     - Every point of reference_spur, lock_hold, lock_count, step_agreement, duty_low and duty_high prints its figure in the sign-off run; the missed ones stand on the pending list.
   * - R6. A relock after the rail guard missed 5 µs at some N
     - The band-gap step ran at N = 32 only, and at two other values of N the relock after the guard moved the band took more than 5 µs.
     - medium
     - The guard counts 128 cycles, the beat search reuses the DAC search's pair as its first two windows and reads the beat's sign from the order in which the flops change.
     - Logic bench case band_gap_step at every N from 16 to 32: worst relock 3.92 µs at N = 27 (4.92 µs from the reference step), against 5.62 µs and two failures before.
   * - R9. Lock time had 8 % to spare
     - The worst lock from enable was 4.60 µs at ff with doubled wire load, the beat search taking 2.2 µs of it.
     - low
     - The beat search's own first two windows are gone, and the crossing wait is shorter.
     - lock_time with lock_margin_pct at every point of the model bench in CI; lock from enable at N = 32 on the typical plant 2.95 µs (3.91 µs before).
   * - R1. The flop decides inside the injection pulse
     - With a planted flop offset the locked null moved two to five times what the pair's free-running slew predicts.
     - high
     - The phase flop tracks ring1 and ring2 through 4-fin NMOS switches onto the gates of an input pair of eighteen 2-fin copies a side, and holds them two gates after its tail turns on. The latch has six copies of each device. The inject trim is set against the null in steady lock (227 fins with a 36-fin switch).
     - `make flop-lock` at typical (schematic): before, inject was above half of vdd from 42.9 to 70.6 ps, the strobe at 46.9 ps and the outputs parted at 74.0 ps, and the null moved 0.174 ps a mV (compression 2.65). After, the hold sits 1.2 ps after the pulse centre, the null moves 0.149 ps a mV (compression 2.28) and the quick spread is 4.49 mV. The loop points at beec636 (schematic, one run each, outside signoff) move the null 1.5 to 3.0 ps for ±3 sigma. Ten of twelve balanced, with the spur -29.98 to -45.4 dBc (missed only at ss with doubled wire load and -3 sigma). Three points read a flop decision that depends on more than the phase (design notes, Entry and window read opposite signs at one code). Open (reference_spur, lock_hold, lock_count, step_agreement, sampler_offset).
   * - R8. The header DAC was not monotonic under mismatch
     - With eight single-fin devices a unit, 11 of 20 seeds stepped down by more than one LSB.
     - medium
     - Two LSB is a stack of four single-fin 60 nm devices, and a unit is 32 stacks, written with m.
     - Seeded DNL check at 20 seeds (commit db1852d, schematic): none fails, worst -0.62 LSB; the ring's hard points keep their rows (ss 125 C doubled wire 8.658 GHz at the top, ff -40 C doubled wire 3.828 GHz at the bottom).
   * - P2. Dropping the offset on the sighting strobe came two cycles late
     - The flops are read a cycle after their strobe and the DAC code is registered, so the phase moves about 2s after strobe k, and landing needs a window wider than 2.2s + 4 ps.
     - high
     - As R2: a step of 4 to 8.6 ps a cycle, and a confirming strobe taken after the offset has left the DAC.
     - As R2.
   * - P3. The CI budget did not hold at the stated unit cost
     - A loop point's 22 cycles cost 13.6 CPU minutes at 0.62 a cycle before its calibration and curve, 25 to 55 a point in all.
     - high
     - Each point measures only what its figures read, the aimed curve edges of a round share one run, every curve run after the free run starts from its end state, and only the typical point may rerun its start. A cycle costs about 1.0 CPU minute with the machine full, not 0.62, so a point costs about 30 (Wenlix design notes, Transistor cycles cost twice the planned time and Whole run over its wall time).
     - The clean-clone run's wall time and each bench's CPU minutes (closing note and the pending list, ci_cpu).
   * - P4. A relock after the rail guard did not fit 5 µs at the worst corner
     - A rail-guard relock added the guard's 256 cycles to a 4.60 µs lock.
     - medium
     - As R6.
     - As R6, and lock_time at every point.
   * - S1. Nine of twelve offset points never entered at balance
     - The transistor run started from the model's mean level, which missed the transistors' boundary by half an LSB to several, so the hold window read one sign for 12 to 16 of its 16 samples and the point gave signoff no value.
     - high
     - The start is placed on the transistors' own boundary. One run from the curve's free-run state reads the whole core's period at the curve's code and at the code nearest the estimate, the null is closed to 0.3 ps by the aimed edges the curve already runs, the nearest whole code is held with injection on for three pulses, and the phase flop's last sample picks the side. No point reruns.
     - Sign-off run of 6de9a83 (schematic): every one of the thirteen points entered on its one start, and eleven balanced with 8 or 9 of 16 high. The two ss points with nominal wire load read 2 and 4 of 16, because the off band plates drift through the window (S3, which comes with the band units). Every point's figures are in the datasheet's Closed loop, and the missed rows stand on the pending list.
   * - Q3. A free run alone picks the wrong whole code at about one point in eleven
     - A null closed to 0.15 ps still leaves an error as large as the integrator's ±3/16 LSB limit cycle, and where the estimate and the true boundary straddle a code the start is a whole LSB off.
     - high
     - As S1: the phase flop decides at every point, since the held pulses also serve as the run's lead. The held code is right wherever the estimate lies within half an LSB of the true boundary.
     - Logic testbench of the co-simulated entry (held code, start picked by the last sample, both signs); the loop bench checks that the logic drove the side its samples picked, and prints entry_samples and start_code at every point.
   * - Q4. A halving acquisition as the entry breaks CI's time
     - With two cycles of delay a halving acquisition needs 30 to 35 cycles, 30 to 39 CPU minutes a point on the slower machine.
     - high
     - No halving acquisition in CI. The entry costs two reference cycles beyond the lead and one short free run, and prints its own CPU time.
     - entry_cpu_minutes at every loop point: 1.4 to 1.7 CPU minutes a point in the sign-off run of 6de9a83, and 15.2 to 18.0 for a whole point.
   * - S2. An acquisition pushed into a DAC rail failed instead of moving the band
     - On the ss plant scaled so that the fastest setting is 7.96 GHz, at N = 20, the band search kept band 4, whose top code runs 0.1 % under the target, because band 3 had been counted in a 64-cycle window and band 4 only in a 16-cycle one. The DAC search ended at 1023, acquisition found no reversal, and the sequencer stopped with cause timeout 3.08 µs after enable.
     - high
     - Where the two bracketing bands' counts lie within 4 of twice the target on the 64-cycle scale, the band counted in 16 cycles is counted again in 64 (0.27 µs more, only in those cases). As a backstop, a DAC search that ends within 32 LSB of a rail, a beat search whose code falls beyond a rail, or an acquisition that pushes at a rail for a net 16 cycles moves the band as the rail guard does. Only the end bands report a range failure.
     - Logic bench cases wrong_band_ss_7960 (the failing case, now locked at 3.01 µs) and band_top_edge and band_bottom_edge at every N from 16 to 32 on the ss plant, each scaled so that the band the search keeps falls 0.1 % short and its neighbour covers the target: each locks within 4.12 µs (band_top_edge at N = 29) in the sign-off run of 6de9a83, with the beat search started within 52 MHz. No case reaches the acquisition's or the beat search's rail move.
   * - Q1. A band move after the DAC search missed 5 µs
     - A rail move that repeats the five-window DAC search adds 1.28 µs, which takes the worst lock from 4.61 to 5.89 µs.
     - high
     - After every band move, the rail guard's included, the DAC search is one 64-cycle window at the code the band step predicts, and it becomes the beat search's first window where it counts within one of the target. The five-window search never repeats.
     - As S2, and band_gap_step at every N: the worst band-move relock 2.62 µs (N = 31 on the ss plant) in the sign-off run of 6de9a83, against 3.92 µs before.
   * - S5. CI's wall time depended on the machine by a factor of two
     - The same content took 39.7 minutes on one 8-core machine and 84 to 88 on another, and CI runs on the slower one.
     - medium
     - The budget holds on the slower machine, 90 minutes of wall time. A fixed probe (one 2.3 ns free run of the core alone at typical) runs first in `make test` and is printed again beside every bench's CPU minutes. The typical point's rerun is gone.
     - The clean-clone .ci/run of 6de9a83 with an empty HOME took 2503 s (42 minutes) on the 8-core developers' machine, with a probe of 17.8 CPU seconds and 268 printed CPU minutes (loop 210, ring 29, model 18, buffer 7, power 2, logic 1).
   * - S6. Records lagged the landing they described
     - The README gave a lock time and a duty figure from a run before the header rebuild.
     - low
     - README, datasheet, margins and pending reasons name the clean-clone run of the commit they describe, or the older run with the change since.
     - Read at every review; this landing's README, datasheet, margins and pending reasons name the sign-off run of 6de9a83, and the sections it did not rerun name their own runs.
   * - S8. The lock flag dropped for a small reference step
     - On the ss plant at N = 31, each 0.2 % step dropped `locked` while the integrator slewed about 10 LSB, and one step dropped it twice, although the injection held the phase with no slip and no count error.
     - low
     - Once lock is flagged, a window whose sign sum is over the threshold still passes while the integrator steps off both rails, the count and crossing checks pass and the sum keeps its sign. A wrong count, a slip, a rail, a held integrator or an override still clears the flag at once.
     - Logic bench case band_gap_step at every N on the typical, ss and ff plants with a flag_held check: no step drops the flag without a band move. Two ff runs are listed misses (N = 16 and 17 run out of bands at the slow end); N = 20 and 27, which failed their first lock, lock since the band search's recount (S2). Sign-off run of 6de9a83: 124 cases, 0 failures.
   * - R3. The ring's duty fell with the band
     - The band units' NMOS switches were gated at vddr and loaded only the lower part of the swing, so ring0's duty fell from 50.2 % in band 0 to 41.2 % in band 9, and the output missed duty_low at tt and ff and duty_high at ss.
     - high
     - Each unit is split into an NMOS half on its enable and a PMOS half on the enable's complement. The stages, the post-divider's inputs and the buffer's first stages are parallel single-fin copies against per-device mismatch, and a second level restore from the first vddr stage cancels the output duty's slope with vddr.
     - Ring bench: ring0's duty is 48.2 to 50.6 % in every band at all 18 points (65f3bc0), and 49.6 to 50.6 % at ss with doubled wire load (beec636). Buffer bench, 30 seeds at six points (71f0f1f, and the three thinnest points again at beec636): duty_low 45.21 to 46.48 %, duty_high 51.89 to 54.35 %, both met. The restore-tap fault is now a fault of the configuration on duty_high.
   * - R7. One LSB moved the output too far at the slow corner
     - At ss the hold read 1.34 to 1.46 ps at every offset point, against 0.63 to 0.97 ps at tt and ff.
     - medium
     - No change to the header. With the whole-swing units and the lighter ring nodes, 8 GHz at ss lies in band 1, where one LSB is 1.09 to 1.14 MHz, against 1.37 to 1.43 MHz at tt.
     - Loop points at beec636 (schematic): the hold at ss reads 0.717 to 0.793 ps at the three balanced points.
   * - P1. A decision before the pulse cannot sit on the pulse's zero
     - A flop that decides before the pulse has its null at least 13 ps ahead of the zero.
     - high
     - As R1: the flop holds the pair at the pulse centre, not before it.
     - As R1.
   * - P5. The flop's copies and full-swing band units land on band 0 at ss
     - The added load on every ring node costs most in band 0 at ss, where 8 GHz lies, with 8 % to spare.
     - medium
     - The added load came out of the fixed capacitance, from 27.4 to 11.8 fF a node (13.1 fF for the units and junctions, 2.0 fF for the flop, 0.5 fF for the stage copies).
     - Ring bench at beec636 (schematic): the top at ss, 125 °C and doubled wire load is 9.213 GHz, and the bottom at ff and -40 °C is 3.827 GHz.
   * - S3. The off band units' plates floated, so the slow corner's frequency drifted
     - At ss and 125 °C the off plates charged by leakage from a few mV to 45 mV over the loop's hold window and moved the ring about an LSB.
     - medium
     - A one-fin NMOS tie-off, switched by each unit's enable, holds every off plate at vss.
     - Ring bench drift check in band 0 at ss and 125 °C from 4 to 40 ns: -0.022 and +0.027 LSB at 65f3bc0, and -0.082 LSB at beec636 with doubled wire load, against 0.1 LSB. The off plates read 0.01 mV at the loop's hold window in every loop point at beec636.
   * - S4. The typical hold had 8 % to spare before β came down
     - The hold is about one LSB's walk change over β, so lowering β raises it.
     - medium
     - β was not lowered for its own sake. The 36-fin switch replaced the 48-fin one, because the lighter ring nodes raised β to 1.17 to 1.41. The inject trim then took the walk at balance from 3.33 to 0.47 ps.
     - Loop points at beec636 (schematic), β and the LSB at 8 GHz printed at each. The typical hold is 0.819 ps at β 1.20, and the balanced offset points read 0.326 to 0.998 ps at β 0.93 to 1.23. lock_hold is thinnest at tt with nominal wire load and -3 sigma (0.998 ps).
   * - Q2. The hold cut was computed at one β
     - With one pulse width β spreads over the corners.
     - high
     - As S4: no LSB cut. β reads 1.18 to 1.23 at tt, 0.94 to 1.09 at ss and 0.93 to 0.95 at ff.
     - As S4.
   * - T1. The sense flop stopped deciding as vddr fell
     - With its tail and latch on vddr, the flop kept its previous decision for inputs up to 0.5 mV at tt and code 0 (vddr 0.559 V), and at ff and -40 °C it never flipped at code 0 even for 20 mV, because the latch outputs had not crossed the buffers' threshold when the strobe fell. Every loop point ran at codes 506 to 860, and three of them read opposite signs at one code and one phase.
     - high
     - The tail, input pair, latch and buffers run on vdd, whose level does not move with the code. No device was resized. The latch reaches 665 to 734 mV by the strobe's fall, so the NAND latch is set only from a resolved state. The core's dummy tail and input gates moved to vdd with them, so every ring node keeps its load.
     - The flop's block check (`make checks`) at tt, ss and ff and band 4's vddr at codes 0, 256, 512, 768 and 1023: every input down to 0.05 mV decided right with either prior decision at all fifteen points (de97ce0), against a band of 0.5 mV at tt and no flip at ff before (8959902). Sign-off run of 368f4e5 on a clean clone: twelve of the thirteen loop points balance on their one start, the three that did not before among them. ss with doubled wire load and +3 sigma did not balance, because the entry's estimate lay more than an LSB above the balance (design notes). A run outside signoff at N = 29 in band 4, code 114, balanced (design notes, Loop run low in the DAC's range).
   * - T2. The injection's zero moved with the pulse width, and the strobe did not
     - One trim load on inject, set at typical, left the flop's null 0.68 ps late to 3.79 ps early of the zero over the six corner and wire points, and the spur at ss with doubled wire load and -3 sigma read -29.98 dBc.
     - high
     - The strobe starts half a width after the pulse through a two-segment copy of the four-segment width line, and each edge of inject passes through its own copy of the flop's clock chain, so the hold follows inject's centre. The trim loads are gone.
     - Pulse generator check (6f78709): the hold lies within -0.96 to +0.91 ps of inject's centre at six points and four widths. Model bench at 38982a9: the null still lies 1.05 to 4.41 ps early of the zero, because the zero is the conductance-weighted centre of the pulse. Not mended: reference_spur stays on the pending list.
   * - T3. Three of the four width settings gave one width
     - Settings 00 and 01 gave no pulse, because the 227-fin trim on inject_b kept the short pulses from crossing half of vdd, and the deck then measured the next pulse that did.
     - medium
     - Four equal segments with switched loads set the width, and the check fails when an edge leaves its own period.
     - Pulse generator check (6f78709): 15.1, 19.1, 22.9 and 26.2 ps at tt, rising at every corner and wire load (11.1 to 35.4 ps). The model bench does not yet pick the width: injection_narrow_widths on the pending list.
   * - U3. The loop at the noise-crossing width breaks the hold
     - The hold grows as 1/β, and the crossing lies at β of 0.62 to 0.87.
     - high
     - The loop stays at width 3, the widest, until the model reads β at each width.
     - As T3. The typical hold reads 0.741 ps at β 1.20 (loop point at 986b4a3).
   * - U1. A strobe held through the high phase modulates the ring at fref
     - Each hold node leaves its ring node while the track switches are open, and the ring runs fast for that time.
     - high
     - The strobe's high time is no longer than before at width 3 (106 ps at tt, 149 ps at ss, 69 ps at ff), and the flop resolves within it.
     - The flop's block check prints the ring's period with the switches open and closed: 2.7 to 3.5 % fast at tt and ff and 6.8 to 7.8 % at ss, for 113, 168 and 77 ps of each strobe (de97ce0). The loop points' spur includes it.
   * - U2. Neither an interpolator nor a skip loop puts the aperture on the pulse centre
     - An interpolator holds 27 ps after the centre, and a loop that skips pulses absorbs the offset that the spur row tests.
     - high
     - As T2: matched copies, no skip loop.
     - As T2.
   * - T4. CI's time varied with the machine by more than two
     - A loop point cost 50 to 58 CPU minutes on the review machine with the cores full, so the run would not end within CI's time there.
     - high
     - Identical parallel devices of a cell run as one device with m in every whole-core, ring-table and flop deck (951 to 745 devices), and each loop point prints the CPU minutes of every stage and of one transistor cycle. `tools/bench_cpu.py` projects the loop points' wall time at 1.7 CPU minutes a cycle. Where a deck holds the band or the header's bits still, the ring's off units and the header's alike units run as one (756 to 535 devices at band 4, tests/test_parallel.py).
     - Typical point at 44e1afa: 29.22 CPU minutes as written and 21.99 merged, with the same hold, count, walk and step agreement. The step response still takes four cycles after the window, because the entry's held pulses decide the run's side. Not mended: in the sign-off run of 368f4e5, with the larger pulse generator and eight points side by side, a point cost 29.4 to 35.4 CPU minutes and a transistor cycle 0.90 to 1.05, and the run took 89 minutes of wall time with a probe of 26.8 CPU seconds. The run of 3129b04 took 123, over CI's 120. With the off units merged the typical point took 32.18 CPU minutes against 40.27 as written, side by side, with hold, walk and displacement within 0.02 ps and the spur within 0.1 dB. loop_cost stays on the pending list.
   * - U5. 100 minutes does not hold on the review machine's loaded cost
     - At 50 to 55 CPU minutes a point the loop alone ends at 100 to 110 minutes there.
     - high
     - As T4. The cut is 25 % and not the third asked, and the rest needs fewer steps a ring cycle, which the pilot has not cleared.
     - The CPU summary of the sign-off run of 368f4e5: the thirteen loop points on seven cores take 66.9 minutes as measured and 101.1 at 1.7 CPU minutes a cycle. Not mended.
   * - dac_enable and slow bands misdescribed
     - dac_enable low was said to stop the ring, but only code 0 does. At ss, bands 4 to 6 stay at rest.
     - low
     - Documents corrected.
     - No test. The finding's schematic runs at tt and ss.
