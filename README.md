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

RESULTS_TABLE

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
