# Wenlix

Wenlix is an injection-locked clock multiplier for the port serializers of a network-switch die, designed at transistor level on the ASAP7 predictive kit with LVT FinFETs (0.7 V ±5 %, -40 to 125 °C). A 250 MHz reference is multiplied by N = 16 to 32 into a three-stage inverter ring running at 4 to 8 GHz. At every reference edge a short pulse closes an NMOS switch between ring1 and ring2, which realigns the ring's phase in both directions. A sense flop tracks the same pair and holds it near the centre of the pulse, and a slow digital integrator turns its sign into a 10-bit PMOS header DAC code, so the free-running ring stays at N·fref and the injection corrects phase, never frequency. A second flop compares ring0 with ring1 on the same strobe, so that injection is only turned on at the wanted crossing. A post-divider of 1, 2 or 4 and a CMOS buffer drive the port clock. The control logic calibrates the ring from enable (band, DAC and beat searches with injection off), waits for the wanted crossing, acquires, tracks and flags lock.

```
                  ref (250 MHz)
                       |
              +-----------------+  strobe   +------------+  sample
              | pulse_generator |---------->| sense_flop |---------------+
              +-----------------+           +------------+               |
                       | inject                   ^ ring1, ring2         |
   vdd --[ header_dac ]--vddr--+                  |                      v
              ^        |   +-----------------+    |   +------------------------+
              |        +-->| ring_oscillator |----+   |    wenlix_control      |
              |            | 3 stages, bands |        |  sequencer, searches,  |
              |            | ring1-ring2 NMOS|        |  tracking, lock, regs  |
              |            +-----------------+        +------------------------+
              |              | ring0       | ring0        |   ^ div    | band, dac code,
              |              v             v              |   |        | ratio, post_sel,
              |      +--------------+ +------------------+    |        | inject_en, width
              |      | post_divider | | feedback_divider |----+        |
              |      +--------------+ +------------------+             |
              |              |                                         |
              |      +---------------+                                 |
              |      | output_buffer |---> clk_out (50 fF)             |
              |      +---------------+                                 |
              +--------------------------------------------------------+
```

## Results

Every figure below names the bench that made it and whether it comes from the schematic (transistors in ngspice) or the model. No layout is drawn. The transistor figures are noiseless transients. Jitter is an estimate from the model with noise sources taken from transistor runs. Unless a row says otherwise, the figures are from the sign-off run of commit 368f4e5 on a clean clone (`make test` with an empty HOME on 8 cores, 89 minutes of wall time with the probe at 26.8 CPU seconds and 565 CPU minutes of benches; that run ended in SIGNOFF FAIL only because the pending list then left out the lock hold and count rows, which the unbalanced point below misses; the pending list now holds them), and doc/margins.md gives every row at every corner and both wire loads with its margin.

| figure | value | limit | source |
|---|---|---|---|
| hold error over 16 cycles at balance, N = 32, divide by 1, typical | 0.741 ps (8 of 16 high, entered at the transistors' own balance with no rerun) | 1.0 ps or less | loop bench, schematic with the integrator in d_cosim |
| ring cycles over 16 reference cycles, less 16 N, typical | 0 | 0 | loop bench, the same point |
| reference spur at balance, typical, flop offset untrimmed | -36.04 dBc, walk -1.94 ps | -30 dBc at ±3 sigma | loop bench, the same point |
| spur, hold, count and step agreement at ±3 sigma of flop offset | every point entered on its one start, and eleven of twelve balanced. At those eleven: spur -28.78 to -58.44 dBc (missed at tt and ss with doubled wire load and -3 sigma, where the null lies earliest), hold 0.390 to 0.843 ps, count 0, step agreement 1.2 to 22.5 % (missed at ss with doubled wire load and -3 sigma). ss with doubled wire load and +3 sigma did not balance, because the entry's estimate lay more than an LSB above the balance | -30 dBc, 1.0 ps, 0, 20 % | loop bench, schematic; the datasheet's Closed loop has every point |
| sense flop decision over the header's vddr range | every input down to 0.05 mV decided right after a 20 mV decision of either sign, at tt, ss and ff and five codes from 0 to 1023 (the latch on vddr kept its last decision for 0.5 mV at tt and never flipped at ff at code 0) | band under 0.1 mV | the flop's block check (`make checks`) at de97ce0 and 8959902, schematic |
| fastest band at the top code, worst point | 9.23 GHz (ss, 125 °C, doubled wire load) | 8.0 GHz or more | ring bench, schematic |
| slowest band at code 0, worst point | 3.83 GHz (ff, -40 °C, nominal wire load), least overlap 38.1 % (the same point) | 4.0 GHz or less | ring bench, schematic |
| output duty cycle at 8 GHz, divide by 1, mean less and plus 3 sigma over 30 seeds | 45.20 % (tt, doubled wire load) and 54.35 % (ss, doubled wire load) at worst | 45 to 55 % | buffer bench, schematic |
| supply power at 8 GHz, divide by 1, into 50 fF, typical | 1.294 mW (1.317 mW with doubled wire load) | 12 mW or less | power bench, schematic |
| integrated jitter, 10 kHz to 125 MHz at 8 GHz, worst point | 0.541 ps rms (tt, doubled wire load), estimate | 4 ps (stretch 3 ps) | model bench, model |
| lock from enable or a change of N or post-divider, worst point | 4.35 µs (tt, doubled wire load), 13 % to spare | 5 µs | model bench, model fitted at each corner with the RTL in the harness |
| header DAC under 10 mV mismatch, vddr held at 0.59 V, typical, 20 seeds | no seed steps down by more than 1 LSB, worst -0.62 LSB | monotonic | seeded DNL check in the tests (`make dnl` at db1852d), schematic |
| tracking bandwidth, widest point | 1.99 MHz (ss, nominal wire load), with budget noise values | 2 MHz or less | model bench, model |
| logic bench cases, failed checks | 124 cases, 0 failures, 2 listed misses (the band-gap step at N = 16 and 17 on the ff plant runs out of bands) | 0 | logic bench, RTL around the typical model, and around the ss and ff models for the band-gap, wrong-band and band-edge cases |
| output bits unknown after reset | 0 | 0 | logic bench, Icarus |

The loop rows at ±3 sigma of flop offset, the bring-up and the flow stand in `signoff/pending` with their figures and causes, together with the parts not built yet.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI and XSPICE, Icarus Verilog, and the ASAP7 kit under `$PDK_ROOT` are part of the machine; Python packages are installed from requirements.txt):

| command | what it does |
|---|---|
| `make loop` | the main job: the typical closed loop at balance in its two runs, the settling run in the harness and the transistor cycles with the tracking integrator in d_cosim, entered at the transistors' own balance, printing its figures |
| `make test` | a fixed probe run first (one 2.3 ns free run of the whole core alone at typical, whose CPU seconds let runs on different machines compare), then `signoff run signoff/wenlix.toml` whole with the tests (pytest) beside it, their output printed after it, then the probe and the CPU minutes of every bench point |

Other targets run one bench at the corner named by `CORNER` (default `tt_0p70v_25c`): `make probe` (the fixed probe run alone, always at typical), `make ring`, `make ring-points`, `make buffer`, `make power`, `make sampler`, `make dnl` (the header DAC's seeded DNL), `make lsb` (the LSB at 8 GHz), `make flop-lock` (the phase flop's decision timing and locked null for planted offsets), `make loop-points` (all thirteen loop points, eight side by side) and `make loop-values` (their figures as a values.csv for tools/margins.py), `make injection` (every width at N = 16, 24 and 32, single pulse and in steady lock), `make model`, `make plant` (the plant parameters of the corner, written to wenlix/plants/), `make pilot` (the loop's figures at twice the steps), `make checks` (the block decks), `make harness` and `make lock-plot` (the lock-from-enable trace), `make logic-checks` (lint, synthesis, testbenches and the reset test), `make swap` and `make plots`.

Verilator 5.046, Yosys with read_slang, g++ and the Python headers are part of the machine too. pybind11, which embeds the model in the harness, comes from requirements.txt.

The project needs `signoff`, the sign-off command installed on these machines. It judges every row of the specification from the benches' printed figures. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending`, the list of what is not met or not built, with its reason.

## Layout

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and wenlix_core.sp, which wires them |
| spice/behavioural/ | behavioural stand-ins, used only by the swap run |
| rtl/ | the control logic (wenlix_control and its modules) and the loop's co-simulation top |
| harness/ | the Verilator harness that closes the logic around the model, and its register port |
| benches/ | the loop, ring, model, buffer, power, sampler, logic, injection and pilot benches, and short block decks |
| wenlix/ | deck assembly, ngspice runs, the co-simulation bridges, the measurements, the phase-domain model, its fit and the logic-bench cases |
| wenlix/plants/ | plant parameters fitted at a corner, generated by tools/fit_plant.py |
| tools/ | the plant generator, plots, the margins table and the CPU summary |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
