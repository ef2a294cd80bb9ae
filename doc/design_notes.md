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

The injection bench put the flop's sign change 12.5 ps after the correction's zero, against a budget of 1.5 ps. In the closed loop the sample then read low at the lock point every cycle, so the integrator walked the code down one LSB every 16 cycles, and a hold window held a code step of about 1.1 ps at the output. FLOP_NULL_FIX

## XSPICE bridge thresholds counted clock edges twice

With a gap between the adc_bridge's low and high thresholds, a slow reference edge passed through the unknown state, and the Verilog clock saw 0 to x to 1 as two rising edges. The integrator moved twice as fast. Both thresholds are now vdd/2.

## Missing co-simulation image hung ngspice

When the compiled logic image was missing, d_cosim either hung or finished with its outputs stuck at zero and no error. Every bench now checks the log for the bridge's own messages and runs ngspice under a time-out.
