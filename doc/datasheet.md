# Wenlix datasheet

Wenlix multiplies a 250 MHz reference by N = 16 to 32 into a three-stage inverter ring and realigns the ring at every reference edge through an NMOS switch between ring1 and ring2. A StrongARM flop compares the same pair just ahead of the injection, and the tracking integrator turns its sign into the code of a 10-bit PMOS header DAC, so that the free-running ring sits at N·fref and the injection only corrects phase. This first cut closes the whole loop on transistors at the typical corner. The logic that brings the loop up (sequencer, searches, lock detection, registers) is not built yet, so the loop bench starts from a band and code that it measures first.

All figures below are from schematic simulations in ngspice 45 with the ASAP7 BSIM-CMG cards (LVT devices), noiseless. No random jitter or phase noise is given yet.

## Core ports

| port | direction | domain | function |
|---|---|---|---|
| ref | in | vdd | 250 MHz reference |
| inject_en | in | vdd | enables the injection pulse; the strobe runs regardless |
| width0, width1 | in | vdd | injection pulse width, 14 to 32 ps at typical |
| band0..band3 | in | vdd | switched-capacitor units on each ring node; band 15 is the slowest |
| therm0..therm14, bin0..bin5 | in | vdd | header DAC code, 15 units of 64 LSB and 6 binary bits |
| dac_enable | in | vdd | low turns the whole header off, base device included, and stops the ring |
| ratio0..ratio5 | in | vdd | feedback divider ratio N, 16 to 32 in binary |
| post_sel0, post_sel1 | in | vdd | post-divider: 00 divide by 1, 01 by 2, 10 or 11 by 4 |
| out_enable | in | vdd | glitch-free output gate |
| sample, sample_b | out | vdd | sense flop decision, high when ring1 is above ring2 at the strobe |
| div_out | out | vdd | feedback divider output, fref at lock |
| clk_out | out | vdd | port clock into 50 fF |
| vdd, vss | supply | | 0.7 V ±5 % |

## Blocks

| block | devices | first-cut design |
|---|---|---|
| ring_oscillator | 20 | 144/96-fin stages at twice minimum length on vddr, 48 fF per node, 4-bit bank of 14.4 fF units behind NMOS switches, 48-fin injection switch between ring1 and ring2 and an off copy on ring0 |
| header_dac | 176 | 80-fin base device, 15 units of eight single-fin devices, bits 5 to 3 from the same devices, bits 2 to 0 from long devices, one inverter a gate, 2 pF on vddr |
| pulse_generator | 43 | NAND of the buffered reference and its delayed inverse, four widths from switched gate loads, inject and strobe branches from the same NAND, stretched strobe for the flop |
| sense_flop | 27 | StrongARM on vddr with a PMOS input pair of three 2-fin devices a side, inverter buffers, NAND latch on vdd |
| feedback_divider | 127 | vddr input inverter, four TSPC 2/3 cells and a fifth enabled for N = 32 |
| post_divider | 49 | two vddr input inverters, TSPC divide by 2 and 4, mux, enable flip-flop clocked by the selected clock, NOR output gate |
| output_buffer | 10 | four tapered inverters into 50 fF |

The tracking integrator (rtl/tracking_integrator.sv) keeps a 22-bit level with 12 fractional bits and moves it by 2^-(4+gain_shift) LSB a reference cycle, so its gain is 1/16 LSB a cycle or less. Only the top 10 bits reach the DAC, decoded into thermometer and binary bits and registered. In the loop run it is compiled with Icarus and co-simulated in ngspice through d_cosim, with 10 ps on the co-simulation delay, 1 ps on the input bridges and 10 ps edges on the DAC bridges.

## Block figures

The closed-loop, ring and injection figures are in the README. The figures below come from the block decks (`make checks`) at tt_0p70v_25c, each block loaded by its next stage, with vddr held at 0.6 V where a block reads the ring.

| block | figure | value |
|---|---|---|
| pulse_generator | inject pulse width, settings 00, 01, 10, 11 | 14.0, 20.5, 25.7, 31.7 ps |
| pulse_generator | inject rising edge after ref | 29.7 ps |
| sense_flop | least resolved input difference at a 0.3 V common mode | 30 µV |
| sense_flop | clock to sample at the 0.15 V lock crossing | about 42 ps |
| feedback_divider | miscount at N = 16, 24, 31, 32 from 3 to 12 GHz | 0 |
| feedback_divider | supply power at 8 GHz, N = 32 | 15 µW |
| post_divider and output_buffer | duty cycle at divide by 1, 8 GHz, 50 fF | 50.4 % |
| output_buffer | supply power at 8 GHz into 50 fF | 0.26 mW |

The pulse generator's widths were measured before the inject branch got its 56-fin trim load, which delays the whole pulse by about 7 ps against the strobe. The ring and header draw about 1.5 mA from vdd at 8 GHz in the ring bench, about 1 mW. The power row of the specification waits for its own bench.

## Loop start

The loop locks where ring1 falls through ring2. That crossing lies near a quarter of vddr, where the injection switch has the most gate drive, and there a late ring still shows ring1 above ring2 at the strobe, so a high sample raises the code. The loop bench measures the preset in three short runs with injection off (all bands near 8 GHz at mid code, five codes of the chosen band, then two codes 24 LSB apart around the interpolated code), and a pre-run of the closed-loop deck gives the ring's free-running phase, so that the first injected edge meets the ring at least 20 ps from its lock point. Where the first run starts closer, the bench repeats it, aiming from the lock point that the first run found. The loop runs with the pulse width at setting 11 and the integrator's tracking gain at 1/16 LSB a cycle, after 8 cycles of whole-LSB acquisition.

## Simulation step

The step was chosen from a pilot of 5 reference cycles of the closed loop at each step cap (`make pilot`, tt_0p70v_25c). The delays are compared as their change from cycle to cycle, because each setting reaches the first edge with its own free-running phase.

| steps a ring cycle | CPU minutes a reference cycle | free-running period | worst change against 200 steps |
|---|---|---|---|
| 50 | 0.37 | 125.09 ps | 1.20 ps |
| 100 | 0.62 | 124.99 ps | 0.26 ps |
| 200 | 1.20 | 124.96 ps | reference |

Within 0.1 ps of the 200-step run, the pilot picks 200 steps, which would take about 35 CPU minutes a loop point. The loop bench runs at 100 steps (about 21 CPU minutes at typical), and that choice stays open in the pending list.

## Logic not built yet

These parts come with the next landings. Their rules, including the cases of the plan's second review, are fixed here so that the parts are built to them.

- The DAC search uses 64-cycle windows for all four bits, and the beat search starts 32 LSB above the DAC search's result, so that a coarse window cannot leave the ring at (N+1)·fref.
- Injection is turned on only when the strobe samples ring0 at the phase of the wanted crossing. While it waits, the DAC is offset by a few LSB so that the phase keeps moving.
- Band coverage is tested at codes 0 and 1023 without a margin. A range failure is reported only when the beat search finds no usable code in an end band.
- A failed beat check repeats the search from the new code within the 5 µs lock limit, and sign changes that reverse within a few cycles are ignored.
- The divider-clocked watchdog clears locked, sets fault and gates the output asynchronously when the reference stops. They are released synchronously once the reference returns and relock completes.
- In the two-run form of the loop bench, the transistor flop's signs must balance within the lock threshold over the hold window. If they do not, the start code is shifted the way they ask and the run repeated, and the bench fails if they never balance.
- The feedback divider's first output period after a ratio change mixes both ratios (up to 1.5 N), so the lock detector discards one divider period after a change.
