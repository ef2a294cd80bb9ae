# Wenlix datasheet

Wenlix multiplies a 250 MHz reference by N = 16 to 32 into a three-stage inverter ring and realigns the ring at every reference edge through an NMOS switch between ring1 and ring2. A sense flop tracks the same pair and holds it near the centre of the injection pulse, and the tracking integrator turns its sign into the code of a 10-bit PMOS header DAC, so that the free-running ring sits at N·fref and the injection only corrects phase. A second flop compares ring0 with ring1 on the same strobe and tells the logic which of the two ring1-ring2 crossings the strobe sees. The control logic brings the ring up from enable, with the band, DAC and beat searches run with injection off, and turns injection on only at the wanted crossing.

The transistor figures below are from schematic simulations in ngspice 45 with the ASAP7 BSIM-CMG cards (LVT devices), noiseless. Lock times come from the phase-domain model fitted at each corner, closed around the RTL in the Verilator harness. Jitter and phase noise are estimates from the model, with the ring's noise sources and impulse sensitivity taken from transistor runs at each corner, because ngspice's devices are silent in a transient and the model cards carry no noise section.

## Core ports

| port | direction | domain | function |
|---|---|---|---|
| ref | in | vdd | 250 MHz reference |
| inject_en | in | vdd | enables the injection pulse; the strobe runs regardless |
| width0, width1 | in | vdd | injection pulse width; setting 11 is the operating width |
| band0..band3 | in | vdd | band of the ring, decoded into 15 graded capacitor units on each node; band 15 is the slowest |
| therm0..therm14, bin0..bin5 | in | vdd | header DAC code, 15 units of 64 LSB and 6 binary bits |
| dac_enable | in | vdd | low turns off the header's base device, while the unit and binary devices follow the code, so the ring stops only at code 0, as after reset |
| ratio0..ratio5 | in | vdd | feedback divider ratio N, 16 to 32 in binary |
| post_sel0, post_sel1 | in | vdd | post-divider: 00 divide by 1, 01 by 2, 10 or 11 by 4 |
| out_enable | in | vdd | glitch-free output gate |
| sample, sample_b | out | vdd | sense flop decision, high when ring1 is above ring2 at the strobe |
| crossing, crossing_b | out | vdd | crossing flop decision, high when ring0 is above ring1 at the strobe, which holds around the wanted crossing |
| div_out | out | vdd | feedback divider output, fref at lock |
| clk_out | out | vdd | port clock into 50 fF |
| vdd, vss | supply | | 0.7 V ±5 % |

## Blocks

| block | devices | design |
|---|---|---|
| ring_oscillator | 334 | 144/96-fin stages at twice minimum length on vddr, each side six parallel devices of 24 and 16 fins, 11.8 fF per node, 15 units of 18.3 to 41.5 fF on each node, each split into an NMOS half on its enable and a PMOS half on the enable's complement (about 1.2 fins a fF, the PMOS at 1.2 times the NMOS fins), one-fin tie-offs holding every off plate at vss, a static thermometer decoder of band[3:0] on vddr with an inverter a unit, the 36-fin injection switch between ring1 and ring2 and an off copy on ring0, junction areas on every device |
| header_dac | 186 | 106-fin base device and 15 units of eight single-fin devices at 60 nm, bits 5 to 3 from the unit's devices, bits 2 to 0 from 2, 4 and 8 unit devices in series, one inverter a gate, 2 pF on vddr |
| pulse_generator | 85 | four equal inverter segments loaded by switched gates of the two width bits after a shared fifth, a copy of two segments that starts the strobe half a width after the pulse, each edge of inject through its own copy of the flop's clock chain into a NAND with inject_en and a 12-fin driver, self-timed strobe from a copy of the inject gate scaled to both flops and the core's dummy clock chain, no trim |
| sense_flop | 86 | 4-fin NMOS track switches onto the gates of a PMOS input pair of eighteen 2-fin devices a side, opened two gates after the tail turns on, a StrongARM latch with six copies of each latch device, tail, pair, latch and buffers on vdd so that the decision does not depend on the DAC code, tail and input sides cleared between decisions, NAND latch on vdd; two instances, sample and crossing |
| feedback_divider | 127 | vddr input inverter, four TSPC 2/3 cells and a fifth enabled for N = 32 |
| post_divider | 98 | two vddr input inverters and a vdd level restore from each of them onto one node at three to one, all of single-fin devices, TSPC divide by 2 and 4, mux, enable flip-flop clocked by the selected clock, NOR output gate |
| output_buffer | 27 | four tapered inverters into 50 fF, the first two of single-fin devices |

The three ring nodes carry equal loads. ring1 and ring2 each carry 12 fins of flop input, and ring0 carries the crossing flop's 6 fins with the two dividers' inputs. A 6-fin dummy gate on ring2 in the core makes up the crossing flop's load on ring1.

## Block figures

The closed-loop, ring and injection figures are in the README. The figures below come from the block decks (`make checks`) at tt_0p70v_25c, each block loaded by its next stage, with vddr held at 0.6 V where a block reads the ring, run at commit 84f774f (schematic), whose blocks are those of the loop runs at beec636.

| block | figure | value |
|---|---|---|
| pulse_generator | inject pulse width, settings 00, 01, 10, 11 (cell of 6f78709) | 15.1, 19.1, 22.9 and 26.2 ps |
| pulse_generator | phase flop's hold less inject's centre, settings 00 to 11 (cell of 6f78709) | +0.61 to -0.49 ps (tt), +0.91 to -0.96 ps over tt, ss and ff with both wire loads |
| pulse_generator | strobe high time (cell of 6f78709) | 106 ps |
| feedback_divider | miscount at N = 16, 24, 31, 32 from 3 to 12 GHz | 0 |
| feedback_divider | supply power at 8 GHz, N = 32 | 18.5 µW |
| post_divider and output_buffer | duty cycle at divide by 1, 8 GHz, 50 fF | 49.9 % |
| post_divider | supply power at 8 GHz, divide by 1 | 35.6 µW |
| output_buffer | supply power at 8 GHz into 50 fF | 0.27 mW |

The sense flop's block check (`benches/check_sense_flop.py`, commit de97ce0, schematic, nominal wire load) strobes the flop from the pulse generator at width 3, with inputs through 2 kΩ and 10 fF stepped 0.6 ns before each strobe, each small input after a 20 mV decision of either sign, at band 4's vddr for codes 0, 256, 512, 768 and 1023.

| corner | vddr (V) | band (mV) | resolution at 0.1 mV (mV) | clock to sample (ps) | kickback (mV) |
|---|---|---|---|---|---|
| tt | 0.559 to 0.622 | under 0.05 | 700 | 46.1 to 47.7 | 19.4 to 20.2 |
| ss | 0.522 to 0.584 | under 0.05 | 665 | 62.7 to 64.1 | 15.6 to 16.4 |
| ff | 0.594 to 0.658 | under 0.05 | 731 to 734 | 34.5 to 36.3 | 23.4 to 24.8 |

The band is the largest input decided against its sign with either prior decision, and every input down to 0.05 mV was decided right at all fifteen points. With the latch on vddr the same check read a band of 0.5 mV at tt and code 0, and at ff the flop never flipped at code 0 for 20 mV (commit 8959902). The ring runs 2.7 to 3.5 % fast at tt and ff and 6.8 to 7.8 % fast at ss while the track switches are open, which is 113 ps of each strobe at tt, 168 ps at ss and 77 ps at ff.

## Injection

The null is set by matched copies in the pulse generator (the strobe's half-width line and the flop's clock chain on both edges of inject), with no trim, and is measured on a settled core: every injection run free-runs with the DAC frozen until vddr is within 1 mV of its final value (extrapolated from the last ring periods, and printed), and only then meets the ring with reference edges. `correction_curve` (wenlix/injection.py) sweeps the phase over a whole ring period in one run, with the edges three ring periods apart. `steady_lock` injects at every 250 MHz edge with the DAC frozen and reads the static error at which the correction equals the walk.

| corner, wire load | band, code | correction zero, single pulse | flop null, single pulse | null less zero | β |
|---|---|---|---|---|---|
| tt, x1 | 4, 500 | 12.10 ps | 10.18 ps | -1.92 ps | 1.20 |
| tt, x2 | 4, 538 | 13.14 ps | 11.20 ps | -1.94 ps | 1.21 |
| ss, x1 | 1, 744 | 16.79 ps | 14.79 ps | -2.00 ps | 1.06 |
| ss, x2 | 1, 791 | 18.48 ps | 14.07 ps | -4.41 ps | 1.04 |
| ff, x1 | 9, 799 | 9.20 ps | 8.15 ps | -1.05 ps | 0.89 |
| ff, x2 | 8, 221 | 9.81 ps | 7.78 ps | -2.03 ps | 0.95 |

The table is from the correction curves of the model bench at N = 32 and width 3 in the sign-off run of 368f4e5 (schematic, 50 steps a ring cycle at tt and ss and 70 at ff). The trimmed cell of beec636 read +0.68 to -3.79 ps over the same points. The matched copies put the flop's hold within ±1 ps of inject's centre at half of vdd (pulse generator check), but the zero is the centre of the switch's conduction, so the null lies 1.05 to 4.41 ps early at every point. At N = 16 and 24 the null has not been measured with this cell. Both stand on the pending list.

## Closed loop

The loop locks where ring1 falls through ring2. That crossing lies near a quarter of vddr, where the injection switch has the most gate drive, and there a late ring still shows ring1 above ring2 at the strobe, so a high sample raises the code. Every point of the loop rows (typical with no offset, and the twelve points of three corners, both wire loads and ±3 sigma of the flop's offset) runs in the two-run form under signoff, one ngspice run at a time.

- At an offset point, the flop's spread at the corner comes from the quick sensitivity of each device, and that many sigma of offset is planted on the phase flop's input devices in a copy of the netlist. The crossing flop keeps its own, nominal offset.
- Two bands at mid code give the band nearest 8 GHz and the band step. That band is measured at five codes in chained runs of the ring's own deck, and the correction curve's free run of the whole core scales the table before the operating code is chosen, because the ring's deck runs 0.25 to 0.7 % fast of the core.
- The correction curve is measured on the settled core at the code the unscaled table gives: one free run from uic, then a ramp and a sweep of 20 pulses and two rounds of aimed edges, each in one run that starts from the free run's end state. The rounds close the flop's null to 0.3 ps, quarter the crossing window's later edge where it lies in a gap wider than 12 ps, and measure where each reference step lands.
- The settling run in the harness runs the RTL around the model fitted to these for 2048 cycles, held at the operating code through the crossing wait. It gives the start's phase error and shows that the logic settles at the wanted crossing.
- The entry places the start on the transistors' own balance. One run from the free run's end state reads the whole core's period at the curve's code and at the code nearest the estimate, each over 8 periods with vddr settled within 0.05 mV. The boundary is where the walk equals the correction at the flop's null, and the nearest whole code is held with injection on for three pulses. The phase flop's third sample picks the side: a high sample starts the integrator a sixteenth of an LSB under the boundary above the held code, a low one a sixteenth under the held code.
- 24 transistor cycles of the whole core with the integrator in d_cosim follow: the three held pulses, the 16-cycle hold window, and the +10 ps and -10 ps reference steps with two pulses each.

A sign integrator with two cycles of delay dithers about ±3/16 LSB around the boundary, so a start balances only near the right one, and a start a whole LSB off reads one sign for 16 cycles. The held code decides correctly wherever the estimate lies within half an LSB of the true boundary, and the estimate's own error is about 0.2 LSB (0.15 ps of null at a slope near 1, and the two periods' read). The entry costs 2.66 to 3.16 CPU minutes a point in the sign-off run of 368f4e5 (the run at two codes and the two held pulses beyond a lead cycle), and no point reruns. The bench fails unless vddr has settled within 1 mV, the logic drove the side its samples picked, and both flop signs appear in the hold window with at most 4 more of one than the other (6 to 10 highs of 16, the lock threshold of 32 over 128 cycles scaled to the window).

| point | boundary, samples, start | highs of 16 | hold (ps) | count | spur (dBc) | walk (ps) | step agreement | β | null less zero (ps) | CPU min (entry) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, no offset | 511.089, 111, 511 | 8 | 0.741 | 0 | -36.04 | -1.94 | 3.9 % | 1.18 | -1.44 | 29.4 (2.66) |
| tt, -3 sigma, wire 1 | 513.662, 100, 513 | 9 | 0.790 | 0 | -31.51 | -3.29 | 11.5 % | 1.14 | -3.18 | 32.6 (3.00) |
| tt, +3 sigma, wire 1 | 508.714, 100, 508 | 9 | 0.804 | 0 | -50.73 | +0.31 | 8.3 % | 1.16 | +0.09 | 33.3 (3.04) |
| tt, -3 sigma, wire 2 | 552.677, 000, 552 | 9 | 0.694 | 0 | -29.24 | -4.28 | 8.7 % | 1.16 | -4.11 | 32.4 (3.11) |
| tt, +3 sigma, wire 2 | 548.426, 111, 548 | 8 | 0.843 | 0 | -37.63 | -1.61 | 6.1 % | 1.21 | -1.33 | 32.2 (2.92) |
| ss, -3 sigma, wire 1 | 741.470, 100, 740 | 9 | 0.553 | 0 | -31.02 | -3.41 | 15.9 % | 1.00 | -4.04 | 31.7 (2.83) |
| ss, +3 sigma, wire 1 | 737.029, 100, 736 | 9 | 0.540 | 0 | -39.55 | -1.10 | 14.5 % | 1.01 | -1.42 | 31.4 (2.82) |
| ss, -3 sigma, wire 2 | 791.316, 100, 790 | 9 | 0.566 | 0 | -28.78 | -4.41 | 22.5 % | 1.00 | -5.07 | 31.1 (2.84) |
| ss, +3 sigma, wire 2 | 788.215, 100, 787 | 1 | 0.790 | 0 | -33.19 | -2.55 | stopped | 1.00 | -3.27 | not read at balance |
| ff, -3 sigma, wire 1 | 767.221, 111, 767 | 8 | 0.462 | 0 | -36.91 | -1.76 | 1.2 % | 0.87 | -1.99 | 34.6 (2.97) |
| ff, +3 sigma, wire 1 | 761.852, 100, 761 | 8 | 0.422 | 0 | -49.24 | +0.41 | 1.9 % | 0.86 | +0.32 | 35.4 (3.16) |
| ff, -3 sigma, wire 2 | 864.574, 100, 864 | 9 | 0.414 | 0 | -35.62 | -2.04 | 2.5 % | 0.89 | -2.46 | 33.6 (3.01) |
| ff, +3 sigma, wire 2 | 858.598, 100, 858 | 9 | 0.390 | 0 | -58.44 | -0.03 | 2.4 % | 0.89 | -0.10 | 33.1 (2.90) |

The table is from the sign-off run of 368f4e5 on a clean clone (schematic, the integrator in d_cosim, every point one ngspice run at a time, up to eight points side by side). The boundary is the entry's estimate, the entry samples are the phase flop's three samples at the held code, and the start is the code under the boundary that the last one picked. Figures of a point whose signs did not balance are not read at balance and are shown only to give their size. The entry CPU in brackets counts the run at two codes and the two held pulses beyond a lead cycle, as their share of the transistor run.

Every point entered on its one start, and the typical point and eleven of the twelve offset points balanced. The count error is 0 at every point. At the balanced offset points the hold reads 0.390 to 0.843 ps, the step agreement 1.2 to 22.5 % and the spur -28.78 to -58.44 dBc. The spur misses -30 dBc at tt and ss with doubled wire load and -3 sigma, where the flop's null lies 4.1 and 5.1 ps early of the zero, and the step agreement misses 20 % at the ss point. The matched copies put the flop's hold on inject's half-vdd centre, but the zero is the centre of the switch's conduction, so the null lies early at every point and the -3 sigma offset adds to it (Injection). At ss with doubled wire load and +3 sigma the entry's estimate lay more than an LSB above the balance, and the window read 1 high of 16. That point fails the loop bench, and the loop rows stay on the pending list.

### Loop at typical

| figure at typical, N = 32, width 3 | value |
|---|---|
| boundary estimate, entry samples, start | 511.09, 111, level just under 512 |
| hold error over 16 cycles | 0.741 ps |
| count error | 0 |
| spur at 250 MHz | -36.04 dBc |
| high samples in the hold window | 8 of 16 |
| walk (folded ramp of the output edges) | -1.94 ps a cycle |
| step agreement | 3.9 % |
| CPU minutes, entry included | 29.4 (entry 2.66) |

These figures are from the sign-off run of 368f4e5 on a clean clone (schematic, integrator in d_cosim), with eight points side by side.

## Output duty cycle

The buffer bench (`make buffer`) finds the lowest and highest DAC codes that put the ring at 8 GHz at the corner and runs the ring with its header and every reader, the post-divider at divide by 1 and the buffer into 50 fF. Each of 30 fixed seeds draws 10 mV sigma of delvtrand for the 161 devices that shape the output edge (the ring's stage devices, the post-divider and the buffer). The nominal circuit runs from rest and is checked settled (vddr within 1 mV, and the output's duty and period over eight periods moving less than 0.02 % when the window shifts by two periods), and its state is saved. Each seed starts from that state with vddr and the ring frequency predicted from the seeds before it, and the duty cycle is read at mid-swing over two whole output periods after a one-period lead, with vddr checked within 0.25 mV over them. Parallel devices with the same nodes and no mismatch of their own run as one device with a multiplier. The six points cost 20.6 CPU minutes in all in the sign-off run of 88543f8.

| corner, wire load | codes (band) | mean | sigma | mean less 3 sigma | mean plus 3 sigma |
|---|---|---|---|---|---|
| tt, x1 | 71 (3) and 514 (4) | 48.63 and 48.94 % | 1.12 and 1.04 % | 45.27 % | 52.08 % |
| tt, x2 | 87 (3) and 548 (4) | 48.73 and 49.07 % | 1.18 and 1.10 % | 45.21 % | 52.37 % |
| ss, x1 | 191 (0) and 722 (1) | 49.79 and 49.74 % | 1.18 and 1.24 % | 46.03 % | 53.45 % |
| ss, x2 | 218 (0) and 769 (1) | 50.30 and 50.21 % | 1.32 and 1.38 % | 46.06 % | 54.35 % |
| ff, x1 | 168 (8) and 747 (9) | 49.09 and 49.44 % | 0.89 and 0.81 % | 46.44 % | 51.87 % |
| ff, x2 | 203 (8) and 842 (9) | 49.15 and 49.50 % | 0.90 and 0.82 % | 46.45 % | 51.95 % |

The figures are from the sign-off run of commit 88543f8 on a clean clone (schematic, 50 steps a ring cycle). At every corner 8 GHz lies in two bands, and the bounds take the worse code of the two. At ff the output's sharp edges beat with the 2.5 ps step, so single periods ripple by about 0.12 % and the bounds move by up to 0.1 % with the periods read; 100 steps remove it at about twice the cost there.

Both rows are met at every point. The thinnest are duty_low at tt with doubled wire load and duty_high at ss with doubled wire load (README). The ring's units follow the whole swing, the stages and the output path are parallel copies against per-device mismatch, and a second level restore cancels the duty's slope with vddr (design notes, Output duty spread and its slope with vddr). The restore-tap fault (tests/faults/circuit_restore_tap.patch) is a fault of the configuration on duty_high.

## Power

The power bench (`make power`) runs the whole core locked at 8 GHz (N = 32, divide by 1, width 11, 32 ring cycles in every reference cycle of the window), with one supply source a block, and averages over two whole reference cycles once vddr has settled. vddr current is charged at vdd, because the header draws it from vdd.

| block, typical corner | wire load x1 (mW) | wire load x2 (mW) | budget (mW) |
|---|---|---|---|
| ring and header | 0.936 | 0.944 | 4.0 |
| output buffer into 50 fF | 0.276 | 0.279 | 2.0 |
| feedback divider | 0.019 | 0.024 | 1.0 |
| post-divider | 0.051 | 0.057 | 0.3 |
| pulse generator and sense flops | 0.008 | 0.009 | 0.5 |
| total, against 12 mW | 1.289 | 1.312 | 7.8 |

The figures are from the sign-off run of commit 88543f8 (schematic, band 4 at codes 497 and 534, 50 steps a ring cycle).

Every device carries its junction areas, but no layout is drawn, so wiring beyond the corners' wire load is not in these schematic figures.

## Jitter

The model bench gives the integrated jitter from 10 kHz to 125 MHz at 8 GHz at every corner and both wire loads. These are estimates. The ring's L(f) comes from 24 charge kicks in one settled transient (impulse sensitivity) and .noise of the stage devices at 32 bias points of one cycle. The sampler's input noise comes from .noise over its measured integration window. The reference is taken as -150 dBc/Hz at 250 MHz with a flicker rise below 30 kHz, and the pulse generator's noise is scaled from the ring's, not measured. The per-cycle correction sets G(z) = beta/(z - (1 - beta)), reference and pulse generator noise reach the output through N squared times the continuous-time path, ring noise through its complement, and the sampler and DAC through the tracking loop.

| corner, wire load | total | reference | pulse generator | ring | sampler and DAC | slope where the sides cross |
|---|---|---|---|---|---|---|
| tt, x1 | 0.524 ps | 0.319 | 0.286 | 0.288 | 0.092 | 0.85 |
| tt, x2 | 0.592 ps | 0.376 | 0.339 | 0.297 | 0.076 | 0.85 |
| ss, x1 | 0.506 ps | 0.261 | 0.252 | 0.340 | 0.093 | 0.87 |
| ss, x2 | 0.518 ps | 0.289 | 0.279 | 0.318 | 0.076 | 0.87 |
| ff, x1 | 0.341 ps | 0.262 | 0.124 | 0.168 | 0.062 | 0.63 |
| ff, x2 | 0.398 ps | 0.299 | 0.158 | 0.175 | 0.115 | 0.67 |

The figures (rms, ps) are estimates from the sign-off run of commit 88543f8. The worst, 0.592 ps at tt with doubled wire load, leaves 3.4 ps to the 4 ps row and 2.4 ps to the 3 ps stretch. The free-running ring reads about -81.8 dBc/Hz at 1 MHz from 8 GHz at tt, -81.5 dBc/Hz at ss and -86 dBc/Hz at ff.

![Phase noise by source](plots/phase_noise_by_source.png)

Width 3 is the only width whose correction curve is measured in the model bench, and its slope (β 0.92 to 1.35) lies above the one where the reference and ring sides cross (0.63 to 0.87).

## Sense flop offset

With the tail, pair, latch and buffers on vdd, the quick sensitivity that each loop point runs reads 4.88 and 4.13 mV at tt, 4.62 and 4.14 mV at ss and 4.37 mV at ff (nominal and doubled wire load, sign-off run of 368f4e5, schematic). The table below is from the steady-lock runs of the flop on vddr and has not been run again on the flop on vdd.

The sampler bench (`make sampler`, outside CI) runs the flop alone with a real strobe driver and source impedance and reads its offset by staircases of the differential input (0.05 mV resolution, a strobe every 300 ps). Its sigma at the lock crossing sets the unit of the loop rows' offset points. The steady-lock bench (`make flop-lock`) runs the quick form of the same sensitivity (one device of each parallel set and mirrored pair, 0.25 mV resolution) before it plants an offset on the phase flop, and so far the held-level flop has been measured only there.

| figure, tt, band 4, code 397, width 3, N = 32 | nominal wire load | doubled wire load |
|---|---|---|
| offset sigma from the quick sensitivity | 4.49 mV | 4.57 mV |
| slew of ring1 less ring2 at the lock crossing | 15.2 mV/ps | 15.1 mV/ps |
| three sigma over the slew | 0.88 ps | 0.91 ps |
| null moved in steady lock for the planted offset | -2.04 ps at -15.9 mV, +2.70 ps at +15.9 mV | -2.00 ps at -12.4 mV, +1.90 ps at +12.4 mV |

The figures are schematic, from the steady-lock runs of the held-level flop. At ff and -40 °C the quick sensitivity read 4.35 mV with nominal wire load, in a run stopped after its planted read-back. The steady-lock bench gave no null at ss and 125 °C or at ff and -40 °C, so the null's movement there is not measured, and neither is the spread at ss. The 30-seed spread and the noise estimate of the sampler bench have not been run on this cell, and the noise estimate leaves out the hold gates' sampled kT/C. The StrongARM that the held-level flop replaced read 12.7 mV over 30 seeds at tt and 11.7 mV at ff.

## Header DAC linearity

Two LSB of the header is a stack of four single-fin 60 nm PMOS devices in series. A unary unit is 32 such stacks in parallel (128 devices), bits 5 to 1 are 16, 8, 4, 2 and 1 stacks, and bit 0 is one stack of eight. The stacks of a group share their middle nodes and are written as one line with m for each level. Stacked 60 nm devices keep their ratio to the base device within about 1 % at every corner, where long single devices drifted 6 to 17 %.

With vdd and vddr held by sources each header device's current is independent of the others, so one operating point with every gate on gives the DAC's current at all 1024 codes. The seeded check writes every m out as separate devices, draws 10 mV sigma of delvtrand for each of the 2053 devices that carry current (the units, the binary bits and the base) and reads the DNL against the average step. The tests run it at typical for seeds 1 to 20; `make dnl` runs it at any corner.

| figure, typical, vddr held at 0.59 V | value |
|---|---|
| LSB | 1.095 µA |
| DNL without mismatch, worst | -0.001 LSB |
| seeds that step down by more than one LSB | 0 of 20 |
| worst DNL over the seeds | -0.62 LSB, code 127 to 128 (seed 10) |
| DNL at the unit boundaries over the seeds | 0.177 LSB sigma, -0.039 LSB mean |
| DNL at the other codes over the seeds | 0.032 LSB sigma |

The figures are schematic, from `make dnl` at commit db1852d. With eight single-fin devices a unit, 11 of 20 seeds stepped down by more than one LSB (worst -2.30 LSB, 0.64 LSB sigma at the unit boundaries).

| LSB at 8 GHz, free-running core, nominal wire | band, code | LSB |
|---|---|---|
| tt_0p70v_25c | 4, 509 | 1.428 MHz |
| ss_0p665v_125c | 1, 735 | 1.136 MHz |
| ff_0p735v_m40c | 9, 763 | 0.743 MHz |

These come from the model fits of the loop bench at commit beec636 (the ring table scaled to the whole core's free run at 100 steps a ring cycle, schematic), at the offset points with -3 sigma. With doubled wire load they read 1.365, 1.086 and 0.675 MHz. At db1852d, before the whole-swing band units, `make lsb` gave 1.587, 1.503 and 1.045 MHz: 8 GHz now lies in band 1 at ss, not band 0.

## Margins

doc/margins.md gives every row at every point of the limits with its figure, limit, margin and the run that gave it. It is generated by tools/margins.py from the values.csv of the sign-off run of commit 88543f8 on a clean clone, with three further sources. The offset points of the loop rows whose bench passed at balance come from tools/loop_points.py over that run's loop logs. The ring rows come from that run's ring logs, because one ring point stopped (design notes, Ring table read vddr one period after a band change), and its ring rows come from the ring bench at 2fde79a outside signoff. A point whose bench gave no figure, because it did not balance or is not built, is listed as not run, and it stands in the pending list. The spur plot below is from the typical loop point of the sign-off run of 88543f8, a noiseless transient, over the same 16-cycle hold window as the bench (-47.7 dBc).

![Reference spur](plots/reference_spur.png)

## Simulation step

The loop runs at 100 steps a ring cycle. The rule is that the loop's figures at twice the steps agree within 0.1 ps (`make pilot`). The closed loop at 200 steps stopped with a time step too small at 51.5 ns, so that comparison at balance has not been made. At the fixed codes 397 and 398 with injection on, the output's delay step (-0.810 and -0.811 ps) and its spread (0.842 and 0.840 ps) agree at 100 and 200 steps, while the walk at one fixed code differs by up to 0.98 ps, because the ring's period is 0.03 ps shorter at 200 steps and a fixed code sits at a different distance from balance. This stands on the pending list.

## Control logic

The logic is synthesisable SystemVerilog clocked by the reference (rtl/). wenlix_control holds the register block, the start-up sequencer, the band, DAC and beat searches, the tracking integrator and the lock detector. The feedback divider's edges are counted by an 8-bit Gray counter in the divider's own clock domain, reset asynchronously, and a two-flop synchroniser brings the count into the reference domain. Verilator's lint (`-Wall`, one waiver on the reserved bits of reg_wdata) and Yosys (`read_slang`, `synth`: 5110 cells, 570 flops, no latch, read from `make logic-synth` on this landing) take it without warnings (`make logic-lint logic-synth`).

| port | direction | function |
|---|---|---|
| clk | in | reference, 250 MHz |
| rst_n | in | asynchronous reset, active low, released synchronously to clk |
| div_clk | in | feedback divider output |
| sample, crossing | in | the two sense flops, valid one reference cycle after their strobe |
| reg_addr[3:0], reg_wdata[15:0], reg_write | in | register port, synchronous to clk |
| reg_rdata[15:0] | out | register read data |
| band[3:0], dac_therm[14:0], dac_bin[5:0], dac_enable | out | ring band and header DAC code |
| inject_en, pulse_width[1:0] | out | injection enable and pulse width |
| ratio[5:0], post_sel[1:0], out_enable | out | feedback ratio N, post-divider, output gate |
| locked, fault | out | status |

### Registers

| address | register | bits | reset | function |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] restart, [2] band override, [3] DAC override, [4] hold tracking | 0x0000 | restart clears itself |
| 1 | RATIO | [5:0] n, [7:6] post_div, [9:8] pulse_width | 0x0320 | n is clamped to 16 to 32, post_div 00 is divide by 1, 01 by 2, 10 and 11 by 4 |
| 2 | BAND_OVERRIDE | [3:0] band | 0x0000 | used while CONTROL[2] is set |
| 3 | DAC_OVERRIDE | [9:0] code | 0x0200 | used while CONTROL[3] is set |
| 4 | TRACK | [2:0] gain shift, [11:4] lock threshold | 0x0200 | tracking step 2^-(4+shift) LSB a cycle, so the 3-bit field is its own clamp at 1/16 LSB |
| 5 | STATUS | [3:0] state, [4] locked, [5] lost, [6] fault, [9:8] fail cause | | lost is sticky and cleared by writing 1 to bit 5; fail cause 0 none, 1 range, 2 timeout, 3 reference |
| 6 | BAND | [3:0] | | band in use |
| 7 | DAC | [9:0] | | DAC code in use |
| 8 | COUNT | [15:0] | | divider edges in the last 128-cycle lock window |

A write to RATIO that changes n restarts the band search. A write that changes only post_div gates out_enable for exactly 4 cycles and changes post_sel in the second of them, and the ring stays locked. A write that changes only pulse_width restarts nothing.

At the slow corner (ss, 0.665 V, at both -40 °C and 125 °C) bands 4, 5 and 6 do not start from rest. A ring stopped in one of them stays stopped, and it runs there only when a running ring is carried in. The band search always starts a stopped ring in band 8, which starts at both temperatures, and carries it running into the other bands, so calibration is not affected. A band override instead loads its band into the ring as it stands and goes to the DAC search (or to the crossing wait with the DAC override too), so an override of band 4, 5 or 6 at the slow corner needs a running ring.

### Start-up sequence

Reset holds dac_enable low and the DAC code at 0, so the header is off and the ring stopped, and out_enable low. Clearing CONTROL[0] later returns to idle with the DAC code kept, so the ring keeps running and drawing power. Setting CONTROL[0] starts the sequence below. The cycle counts are those of a harness run at N = 32 on the hand-made typical plant of the tests (model and RTL), which locked 855 cycles (3.40 µs) after the enabling write.

| STATUS.state | step | what it does | cycles |
|---|---|---|---|
| 0 | idle | base device off, injection off, output gated, DAC code kept | |
| 1 | band search | injection off, mid code, divider at 16, three 16-cycle windows and one of 64, each after 4 cycles of settling, keeping the nearer of the two bands that bracket the target | 131, or 199 with a recount |
| 2 | DAC search | the top five DAC bits, each in a 64-cycle window after 4 cycles of settling; after a band move, one 64-cycle window at the code the band step predicts | 343, or 70 after a move |
| 3 | beat search | flop sign changes over 64 cycles at 32 LSB above the DAC result and 16 LSB below it, then a check window; a failed check repeats it (about 150 cycles) | 222 |
| 4 | crossing wait | DAC offset by 12 LSB, its sign turned every 128 cycles; injection starts on a strobe with crossing and sample both high | up to 512 |
| 5 | acquisition | divider at N, four capture pulses, then whole-LSB steps until the sign first reverses | up to 128 |
| 6 | tracking | steps of 2^-(4+shift) LSB a cycle; lock windows start after the first divider edge | up to 2048 |
| 7 | locked | lock flagged, output released | |
| 15 | failed | fault set, fail cause range or timeout, injection off | |

Values 8 to 14 are not used.

- Lock is flagged when the 128-cycle divider count is 127 to 129, the sign sum stays within the TRACK threshold, and the crossing flop reads high at every strobe of the window. One divider period after a ratio change is discarded.
- One window with the crossing flop low clears `locked`, and two in a row start a relock. A wrong count starts a relock. Once locked, only a second sign-sum miss in a row clears `locked`.
- A window whose sign sum is over the threshold is not a miss once lock is flagged, as long as the integrator stepped throughout without touching a rail, the count and crossing passed and the sum kept the sign of the window before. A small reference step (0.2 %, 8 to 16 MHz of the ring) is a frequency offset that injection holds in phase while the integrator walks the code to the new balance, which can take several windows, and `locked` stays high through it. A one-way run moves the code one way, so it ends at balance or at a rail, where the rail guard takes over. With tracking held or the DAC overridden the sum counts as before.
- The first relock goes through a beat check at the stored code and the crossing wait. A second relock before any lock repeats the DAC search, because the flop alone cannot tell N from N ± 1, and a third sets fail cause timeout.
- Beat changes that reverse within a few cycles are ignored only when the raw count is 8 or fewer, and the beat count is the smaller of the two flops' counts. Injection is turned on only at |Δf| of 4 MHz or less (2 changes).
- A pair of beat windows is read as straddling the target where the nearer code's beat sign says so, or, with no sign, where the beats differ by less than the least credible slope (3N/16 changes over 16 LSB) and either add up to no more than four times it or one is over 40 changes, near an alias. Otherwise the search extrapolates beyond the pair with the slope floored at the least credible one, so a flat band top at ff is left in one step.
- The two bands that bracket the target are compared by their counts at mid code. Only the last band tried is counted in 64 cycles (62.5 MHz a count), the others in 16 (250 MHz a count). When the two counts sum to within 4 of twice the target on the 64-cycle scale, the band counted in 16 cycles is counted again in 64 before the nearer one is kept.
- The band moves one step towards a rail when the DAC search ends within 32 LSB of it, when the beat search's code falls beyond it, when acquisition pushes at it for a net 16 cycles, and when tracking does so for a net 128 cycles.
- After a move the DAC search is one window, at code 232 in a faster band or 456 in a slower one. If it counts within one of the target with a beat of 24 changes or fewer (47 MHz), it serves as the first window of the beat search. Otherwise the beat search starts afresh from a code moved by the beat, or by the count's distance from the target at 96 - 2N LSB a count.
- Only the end bands test a rail code (band 0 at 1023, band 15 at 0), with no margin beyond the count's resolution. Fail cause range is set only when no usable code is found there, or when a move would go back towards a band already left. That record is cleared at each lock.
- The divider-clocked watchdog trips after 16 divider edges without a reference edge. It clears locked and inject_en, sets fault and gates the output asynchronously. When the reference returns, relock goes through the beat check and the crossing wait, and the outputs are released synchronously once lock is flagged again.
