# Wenlix

Wenlix is an injection-locked clock multiplier for the port serializers of a network-switch die, designed at transistor level on the ASAP7 predictive kit with LVT FinFETs (0.7 V ±5 %, -40 to 125 °C). A 250 MHz reference is multiplied by N = 16 to 32 into a three-stage inverter ring running at 4 to 8 GHz. At every reference edge a short pulse closes an NMOS switch between ring1 and ring2, which realigns the ring's phase in both directions. A StrongARM flop compares the same pair just ahead of the pulse, and a slow digital integrator turns its sign into a 10-bit PMOS header DAC code, so the free-running ring stays at N·fref and the injection corrects phase, never frequency. A post-divider of 1, 2 or 4 and a CMOS buffer drive the port clock.

```
                  ref (250 MHz)
                       |
              +-----------------+  strobe   +------------+  sample
              | pulse_generator |---------->| sense_flop |---------------+
              +-----------------+           +------------+               |
                       | inject                   ^ ring1, ring2         |
   vdd --[ header_dac ]--vddr--+                  |                      v
              ^        |   +-----------------+    |   +------------------------+
              |        +-->| ring_oscillator |----+   |  tracking_integrator   |
              |            | 3 stages, bands |        |  (SystemVerilog)       |
              |            | ring1-ring2 NMOS|        +------------------------+
              |            +-----------------+                 |
              |              | ring0       | ring0             | dac code
              |              v             v                   |
              |      +--------------+ +------------------+     |
              |      | post_divider | | feedback_divider |     |
              |      +--------------+ +------------------+     |
              |              |                                 |
              |      +---------------+                         |
              |      | output_buffer |---> clk_out (50 fF)     |
              |      +---------------+                         |
              +------------------------------------------------+
```

## Results

All figures are from schematic simulations at tt_0p70v_25c (0.7 V, 25 °C), with no layout and no noise. The ring figures come from `signoff run signoff/wenlix.toml`, the loop figures from `make loop` with the same bench, and the injection and pilot figures from `make injection` and `make pilot`. The loop runs with the widest injection pulse (setting 11); the injection bench was run at setting 01.

| figure | value | limit | run |
|---|---|---|---|
| hold error over 16 cycles, N = 32, divide by 1 | 0.92 ps | 1.0 ps or less | loop bench, transistors with the integrator in d_cosim |
| ring cycles over 16 reference cycles, less 16 N | 0 | 0 | loop bench |
| settling cycles from a 23.0 ps phase error | 7 | | loop bench |
| reference spur at 250 MHz (flop offset untrimmed, not at ±3 sigma) | -31.4 dBc | -30 dBc at ±3 sigma of the flop offset | loop bench, noiseless |
| fastest band at the top code | 10.72 GHz | 8.0 GHz or more | ring bench |
| slowest band at code 0 | 2.59 GHz | 4.0 GHz or less | ring bench |
| least band overlap | 56.9 % of a band step | 30 % or more | ring bench |
| least frequency step at a DAC segment boundary, fastest band | 0.67 MHz | more than 0 | ring bench |
| feedback divider miscount, N = 16 and 32 at the fastest and slowest settings | 0 | 0 | ring bench |
| flop null against the injection's zero, N = 32 | 0.62 ps | 1.5 ps budget | injection bench |
| injection correction slope, early and late side | 0.79 and 0.84 | 0.6 to 0.9 budget | injection bench |

The ring bench stops at 12 of its 18 corner points (ss, ff at -40 °C, and the typical corner at -40 and 125 °C with nominal wire load), so every ring row stands in `signoff/pending`; the figures of the 6 points that ran are in that list. Rows of the model, the logic, the buffer and the power bench are not built yet and stand there too.

Every figure above comes from a noiseless transient. No random jitter is given yet: it will come from the phase-domain model as an estimate.

## Use

Two commands do all the set-up on a fresh machine of this kind (ngspice 45 with OSDI and XSPICE, Icarus Verilog, and the ASAP7 kit under `$PDK_ROOT` are part of the machine; Python packages are installed from requirements.txt):

| command | what it does |
|---|---|
| `make loop` | the main job: the typical closed loop on transistors with the tracking integrator in d_cosim, printing its figures |
| `make test` | the tests (pytest), then `signoff run signoff/wenlix.toml` whole, then the CPU minutes of every bench point |

Other targets run one bench at the corner named by `CORNER` (default `tt_0p70v_25c`): `make ring`, `make injection`, `make pilot`, `make checks` (the block decks), `make swap` (the behavioural loop and its swaps to transistors), `make plots`.

The project needs `signoff`, the sign-off command installed on these machines. It judges every row of the specification from the benches' printed figures. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing stands in `signoff/pending`, the list of what is not met or not built, with its reason.

## Layout

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and wenlix_core.sp, which wires them |
| spice/behavioural/ | behavioural stand-ins, used only by the swap run |
| rtl/ | the tracking integrator and its co-simulation top |
| benches/ | the loop, ring, injection and pilot benches, and short block decks |
| wenlix/ | deck assembly, ngspice runs, the co-simulation bridges and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | pytest tests, with their inputs in tests/cases |
