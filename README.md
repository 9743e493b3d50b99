# bulsia

bulsia is an indirect-current-feedback instrumentation amplifier for IHP SG13G2 with a fixed gain of 10 V/V. It senses a laser-bias shunt at 0.3 to 0.45 V of common mode with ±15 mV full scale, and drives 0.15 to 0.45 V into 2 pF around a 0.3 V reference, from 1.14 to 1.26 V and −40 to 85 C. Two equal super-source-follower (SSF) transconductors compare the input with a tenth of the output, a current-mirror summing stage with a class-A output closes the loop, and a constant-gm beta multiplier biases both. Every block is transistor level, from sg13_lv MOS, rppd resistors and cmim capacitors, except the chopping clock logic, which is SystemVerilog synthesised onto the kit's standard cells and simulated as their SPICE. A second, chopped mode (pin chop) chops both transconductors and the summer mirror at 1 MHz and cancels the residual offset with a ripple-reduction loop. The core, the summer and the bias are drawn with the kit's KLayout PCells by a script of their own, but the drawings of the core and the summer do not yet hold the switches of the chopped mode, so those two blocks are judged from their schematics and the bias from its extraction. A real-number SystemVerilog model (model/bulsia.sv) serves the chip's simulations, with its parameters taken from block simulations at each corner. The [datasheet](doc/datasheet.rst) gives every figure with its conditions, source and run.

```
  inp ─┐
  inn ─┤ ssf (input)  ── on, op ─┐
       │                         ├─ sa, sb ── summer ── out ──┬── 2 pF
   fb ─┤ ssf (output) ── op, on ─┘     (en)                   │
 vref ─┘                              fb ── divider 9:1 ──────┘
                                             └── vref
   en ── bias ── vbp, vbn, vbc ── both ssf and summer
```

## Pins

| pin | direction | function |
| --- | --- | --- |
| vdd | supply | 1.14 to 1.26 V |
| vss | supply | ground and substrate |
| en | input | high enables; low powers down, and out rests at vref, held there by a switch and the divider; out stays within 0.1 to 0.5 V through both edges, and is valid (within 5 mV) 0.09 µs after en falls and 12.7 µs after it rises at the slowest corner (sf_hot), in the startup bench of the run below |
| inp, inn | input | differential input, 0.3 to 0.45 V common mode, ±15 mV |
| vref | input | 0.3 V reference from a source of 100 Ω or less; it sinks or sources up to 2.25 µA through the divider, and a 100 Ω source raises the gain by 0.15 %; while en is low, and until the release timer runs out a few µs after en rises, out is switched to vref, so vref also takes the charge that out's load and the Miller capacitor return at each edge of en |
| out | output | v(vref) + 10·(v(inp) − v(inn)), 0.15 to 0.45 V into 2 pF |
| chop | input | high selects the chopped mode; its rising edge is synchronised to clk, and its falling edge returns the amplifier to the static mode at once; tie low for the static mode |
| clk | input | chopping clock, 16 MHz ±10 %; fchop = clk/16; must run while chop is high, and the amplifier returns to the static mode after it stops, about 2 µs later at tt, sooner at fast_hot and sf_hot and later at slow_cold; may be tied low while chop is low |

## Results

The static-mode figures below come from `signoff run signoff/bulsia.toml` in a fresh clone (the run of `.ci/run`, verdict SIGNOFF OPEN on the pending list's cmrr row), with chop and clk tied low and the chopping circuits present, on the schematics of gm_core, summer, rrl and clkmon, chopclk's gate netlist and the extracted bias. Nominal devices except where a row takes mismatch samples. tt is 1.2 V, 27 C; the worst of tt, slow_cold (ss, 1.14 V, −40 C, wcs passives), fast_hot (ff, 1.26 V, 85 C, bcs passives) and sf_hot (slow NMOS, fast PMOS, 1.14 V, 85 C, bcs passives) is given beside it, with the tt figure where a bench was also run at tt alone (`signoff sim signoff/bulsia.toml BENCH --corner tt`).

| figure | tt | worst corner | limit |
| --- | --- | --- | --- |
| gain, full-scale steps | 10.006 V/V | 9.962 V/V (fast_hot) | 9.5 to 10.5 |
| gain error, mean ± 3σ of 30 samples, both common-mode ends | | −2.03 to +2.24 % (slow_cold, 0.45 V) | ±2.5 % |
| DC CMRR, mean − 3σ of 30 samples | 108.2 dB (nominal) | not measured at slow_cold (no operating point, see the pending list) | ≥ 50 dB |
| offset sigma, 30 samples at each corner | 0.92 mV | 0.93 mV (slow_cold, 0.3 V) | ≤ 6 mV |
| −3 dB bandwidth, 2 pF | | 3.20 MHz (slow_cold) | ≥ 1 MHz |
| ICF loop phase margin | | 58.2° (sf_hot) | ≥ 50° |
| input / output follower loop margin | | 69.1° / 68.6° (slow_cold) | ≥ 50° |
| ICF loop gain at 10 Hz, out at 0.3 V | | 633 (fast_hot) | ≥ 150 (own row) |
| ICF loop gain at 10 Hz, out held at 0.15 / 0.45 V | | 204 / 810 (fast_hot) | ≥ 100 (own rows) |
| least driver VSD, out at 0.15 and 0.45 V | | 0.302 V (sf_hot) | ≥ 0.2 V (own row) |
| out after a 100 µs supply ramp, +10 mV held | 0.4001 V | 0.3998 V (fast_hot) | 0.35 to 0.45 V |
| out with en low | 0.3000 V | 0.3000 V (sf_hot) | vref ± 5 mV (own row) |
| out through both edges of en, lowest / highest | | 0.257 / 0.432 V (slow_cold) | 0.1 to 0.5 V (own rows) |
| start-up branch current, running | | 1.5 nA (fast_hot) | ≤ 5 nA (own row) |
| THD, 30 mVpp, 10 kHz | −85.3 dB | −72.3 dB (fast_hot) | ≤ −50 dB |
| supply current, static mode | 145.7 µA | (row at tt only) | ≤ 160 µA |
| input noise, 10 Hz to 1 MHz (stretch) | 38.3 µVrms | 40.4 µVrms (sf_hot); not measured at slow_cold | ≤ 40 µVrms |
| real-number model gain against the transistors | −0.147 % | −0.147 % (tt) | ±0.5 % |

The bias is signed off on its own (`signoff/bias.toml`, 67.6 by 82.1 µm, 5,555 µm², SIGNOFF PASS): no DRC error, LVS clean and its start-up row at every corner. The drawings of gm_core and summer predate the chopped-mode switches, so their LVS fails and their configurations stand open on the pending list, and the top level is not drawn. The run of the whole amplifier also plants two circuit faults (a divider unit tied to the wrong net, and a Miller capacitor at a twentieth of its area) and catches each at its row. Figures measured before the chopped mode, with the three blocks extracted, are in the datasheet and the design notes.

### Chopped mode

With chop high, CH1 and CH2 chop the inputs of both cells at clk/16 (1 MHz), CH3 demodulates the copy currents between each ML and its cascode, CH4 swaps the two sides of the summer mirror below its cascodes, and the ripple-reduction loop senses the residual at out and steers a correcting current into the ML drains of the input cell. The figures below come from `make chopped` (`signoff sim benches/chopped.toml`, tt, nominal devices, the schematics of gm_core, summer, rrl and clkmon, chopclk's gate netlist on the kit's standard-cell SPICE, and the extracted bias), one run of 24 µs each, about 50 minutes of one core; the offset run at vicm 0.45 V stopped with a timestep too small at 3.9 µs. These rows are not run in CI, and those not yet met or not yet run stand on the pending list.

| row | figure, tt | limit |
| --- | --- | --- |
| chop_function, vicm 0.3 V | 10.078 V/V | 9.5 to 10.5 V/V |
| chop_gain_error, vicm 0.3 V | +0.78 % | ±1.5 % |
| chop_offset, nominal devices, vicm 0.3 V | 8.0 µV | ±60 µV, mean ± 3σ of 10 samples (not run) |
| chop_ripple, nominal devices, vicm 0.3 V | 2.91 mVpp at zero input, 17 to 23 mVpp with full-scale input | ≤ 1 mV (unmet) |
| chop_supply, vicm 0.3 V | 148.2 µA | ≤ 150 µA |

Every unmet figure and every part not built yet stands in [signoff/pending](signoff/pending), which CI prints. The design, its layout, its measurements and the design failures met so far are in doc/design_notes.rst, and the reviews in doc/design_review.rst.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, KLayout with the kit's PCell library, Icarus Verilog (for the model and the testbench of chopclk), Yosys (for `make logic`), Python 3 with the klayout module and numpy (matplotlib for `make plots` alone), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners and mismatch samples, and every drawn block's DRC and LVS; only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands on the pending list.

| command | what it does |
| --- | --- |
| `make gds` | draws gm_core, summer and bias into build/gds/; the top level (layout/bulsia.py) is not drawn while the blocks lack the chopped-mode parts |
| `make layout` | draws every block; gm_core and the top level are not extracted while their drawings lack the chopped-mode parts |
| `make logic` | synthesises rtl/chopclk.sv with Yosys onto the kit's standard cells and writes cells/chopclk.spice |
| `make logic_test` | runs the self-checking Icarus testbench of chopclk, and checks that it fails on each broken copy in tests/logic/broken/ |
| `make chopped` | runs the chopped benches of benches/chopped.toml at tt (outside CI, about 50 minutes of one core a run) |
| `make typical` | draws the blocks, then runs every bench once at tt on nominal devices and prints its figures (the main job) |
| `make rules` | measures LU.b and the wide-metal spacing rules on each drawn block and on the whole amplifier, and fails on a broken rule |
| `make test` | sets up, runs the tests of the measurement code, the model's testbench (`make model_test`), the testbench of chopclk (`make logic_test`), `make rules`, `signoff run` on each configuration in signoff/, and prints signoff/pending; this is what CI runs |
| `make model_test` | compiles the model with its self-checking testbench in Icarus, checks that every bad parameter file in tests/cases/model is refused, and runs the model with each spread file against the statistics it came from |
| `make model_params` | runs the model bench at the four corners and writes model/params |
| `make model_spread` | runs the offset and cmrr benches over 30 mismatch samples at the four corners, writes their statistics to model/params/spread, and derives a parameter file at mean − 3σ and one at mean + 3σ of the offset and common-mode terms for each corner |
| `make model_records` | runs the model over the ±20 mV transfer curve at both common modes and a 64-period spectrum at 30 mVpp, 10 kHz, and prints their figures |
| `make plots` | runs the ac, loop and startup benches at the three corners and the model records, and redraws the datasheet's plots in doc/ |
| `make picture` | redraws doc/gm_core_layout.png and doc/bulsia_layout.png from the built GDS |
| `make cmrr_200`, `make crossings`, `make startup_ramps` | the runs outside CI: CMRR over 200 samples, the short benches at the seven crossings, and start-up from four supply ramps with two vref sources at every corner and crossing; each writes to build/runs/ |

One offset run (one mismatch sample, two DC points of the whole amplifier with the chopping circuits present) takes about 8 s of one core, and one chopped run of 24 µs about 50 minutes. The whole of CI (`bash .ci/run`, with `signoff run` on the five configurations, the gain and offset rows over 30 samples at four corners and both common modes, the cmrr row over 30 samples, the model bench and the planted faults) passed on f9a5461 in 20 min 1 s on 8 cores (7,941 CPU-seconds, 132 CPU-minutes) in a fresh clone with an empty HOME, and on 3da6981, with the same circuits, in 17 min 57 s (7,094 CPU-seconds, 118 CPU-minutes). The larger figure is over the 120 CPU-minutes that CI must keep to, and stands on the pending list.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: ssf, divider, chopper, summer, bias, rrl, clkmon, and the levels above them (gm_core, bulsia); chopclk.spice, the gate netlist of the chopping clock, is generated by `make logic` |
| rtl/ | chopclk.sv and its edge generators, the chopping clock logic in SystemVerilog |
| layout/ | draw.py, the drawing helpers that the block scripts share; gm_core.py, summer.py and bias.py, which draw each block from the sizes in its schematic; bulsia.py, which places the three blocks and wires the top level; wells.py, which adds every n-well's junction to an extracted netlist; rules.py, which measures LU.b and the wide-metal spacing rules on a GDS; picture.py, which draws the layout pictures in doc/ |
| benches/ | ngspice decks, one a row of the specification (headroom.sp holds the drivers' VSD, a row of the project's own), ssf_loop.py (the follower-loop probe), startup.py (the startup decks on any netlist of the bias, with the start-up device found by its terminals), model_bench.py (the model's parameters from block simulations and its comparison with the transistors), chop_offset.sp and chop_gain.sp, the chopped benches, with chop_post.py, which measures their waveforms, and chopped.toml, which holds their rows; startup_ramp.sp and crossings.toml for the runs outside CI |
| model/ | bulsia.sv, the real-number model; tb/, its testbenches; params/, its parameters at tt, slow_cold, fast_hot and sf_hot, generated by `make model_params`; params/spread/, the mismatch samples, their statistics and the low and high parameter files of each corner, generated by `make model_spread`; spread.py, which writes and checks them; records.py, the figures of the model records |
| signoff/ | bulsia.toml (the whole amplifier, every row, with the bias extracted and the other blocks from their schematics), gm_core.toml, summer.toml and bias.toml (each drawn block alone), bulsia_drawn.toml (the whole amplifier drawn as one cell), the locked limits that bulsia.toml and gm_core.toml include, and the pending list |
| tests/ | tests of the measurement code on stand-in amplifiers and small layouts with known figures (inputs in tests/cases/), the planted faults (tests/faults/), and the Icarus testbench of chopclk with its broken copies (tests/logic/) |
| doc/ | the datasheet, design notes, the design review, the plots and plots.py, which generates them (the layout picture comes from layout/picture.py) |
