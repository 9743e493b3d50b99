# bulsia

bulsia is an indirect-current-feedback instrumentation amplifier for IHP SG13G2 with a fixed gain of 10 V/V. It senses a laser-bias shunt at 0.3 to 0.45 V of common mode with ±15 mV full scale, and drives 0.15 to 0.45 V into 2 pF around a 0.3 V reference, from 1.14 to 1.26 V and −40 to 85 C. Two equal super-source-follower (SSF) transconductors compare the input with a tenth of the output, a current-mirror summing stage with a class-A output closes the loop, and a constant-gm beta multiplier biases both. Every block is transistor level, from sg13_lv MOS, rppd resistors and a cmim capacitor. The core (both SSF cells and the divider) is drawn with the kit's KLayout PCells by a script, and every row is judged with its extracted netlist. A real-number SystemVerilog model (model/bulsia.sv) serves the chip's simulations, with its parameters taken from block simulations at each corner. The [datasheet](doc/datasheet.rst) gives every figure with its conditions, source and run.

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
| en | input | high enables; low powers down, and out rests at vref through the divider |
| inp, inn | input | differential input, 0.3 to 0.45 V common mode, ±15 mV |
| vref | input | 0.3 V reference from a source of 100 Ω or less; it takes up to 0.75 µA from the divider |
| out | output | v(vref) + 10·(v(inp) − v(inn)), 0.15 to 0.45 V into 2 pF |

## Results

Every figure below comes from the extracted layout of gm_core, simulated with summer and bias from their schematics, on nominal devices except where a row takes mismatch samples. The run is `signoff run signoff/bulsia.toml` (verdict SIGNOFF PASS), except the 200-sample CMRR, which is `make cmrr_200`. The model row compares the real-number model, with its parameters from block simulations in the same run, against a transient of the whole amplifier on the extracted core. tt is 1.2 V, 27 C; the worst of tt, slow_cold (ss, 1.14 V, −40 C, wcs passives) and fast_hot (ff, 1.26 V, 85 C, bcs passives) is given beside it.

| figure | tt | worst corner | limit |
| --- | --- | --- | --- |
| gain, full-scale steps | 9.963 V/V | 9.942 V/V (fast_hot) | 9.5 to 10.5 |
| gain error, vicm 0.3 / 0.45 V | −0.37 / +0.10 % | +0.79 % (fast_hot, 0.45 V) | ±2.5 % |
| DC CMRR, mean − 3σ of 30 samples | | 52.4 dB (slow_cold) | ≥ 50 dB |
| DC CMRR, mean − 3σ of 200 samples (`make cmrr_200`) | | 54.6 dB (slow_cold) | ≥ 50 dB |
| offset sigma, 30 samples | 2.18 mV | 2.19 mV (slow_cold, 0.3 V) | ≤ 6 mV |
| −3 dB bandwidth, 2 pF | 2.68 MHz | 2.19 MHz (slow_cold) | ≥ 1 MHz |
| ICF loop phase margin | 72.6° | 71.1° (fast_hot) | ≥ 50° |
| input follower loop margin | 57.9° | 56.2° (slow_cold) | ≥ 50° |
| output follower loop margin | 64.3° | 63.2° (slow_cold) | ≥ 50° |
| out after a 100 µs supply ramp, +10 mV held | 0.3999 V | 0.3999 V | 0.35 to 0.45 V |
| THD, 30 mVpp, 10 kHz | −85.3 dB | −67.3 dB (fast_hot) | ≤ −50 dB |
| supply current | 123.4 µA | (row at tt only) | ≤ 160 µA |
| input noise, 10 Hz to 1 MHz (stretch) | 63.2 µVrms | 67.3 µVrms (fast_hot) | ≤ 40 µVrms, missed |
| real-number model gain against the transistors (model and extracted) | −0.038 % | +0.044 % (fast_hot) | ±0.5 % |

The drawn core alone (`signoff run signoff/gm_core.toml`, SIGNOFF OPEN) has no DRC error in the kit's deck, matches its schematic in LVS, holds its gain row at every corner, and catches its planted layout fault. Its LU.b and wide-metal spacing figures (worst tie distance 7.26 µm against 20 µm, no short space) come from `make rules`, because signoff does not take them as rows (see the pending list). The run of the whole amplifier also plants two circuit faults (a divider unit tied to the wrong net, and a Miller capacitor at a tenth of its area) and catches each at its row. The supply-ramp, crossing and 200-sample runs outside CI are recorded in doc/design_notes.rst.

Every unmet figure and every part not built yet stands in [signoff/pending](signoff/pending), which CI prints. The design, its layout, its measurements and the design failures met so far are in doc/design_notes.rst, and the reviews in doc/design_review.rst.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with OSDI, KLayout with the kit's PCell library, Icarus Verilog (for the model), Python 3 with the klayout module and numpy (matplotlib for `make plots` alone), and `signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification over the corners and mismatch samples, and the drawn core's DRC and LVS; only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that fails stands on the pending list.

| command | what it does |
| --- | --- |
| `make layout` | draws the core into build/gds/gm_core.gds |
| `make typical` | draws the core, then runs every bench once at tt on nominal devices and prints its figures (the main job) |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core, and fails on a broken rule |
| `make test` | sets up, runs the tests of the measurement code, the model's testbench (`make model_test`), `make rules`, `signoff run` on each configuration in signoff/, and prints signoff/pending; this is what CI runs |
| `make model_test` | compiles the model with its self-checking testbench in Icarus, and checks that every bad parameter file in tests/cases/model is refused |
| `make model_params` | runs the model bench at the three corners and writes model/params |
| `make model_records` | runs the model over the ±20 mV transfer curve at both common modes and a 64-period spectrum at 30 mVpp, 10 kHz, and prints their figures |
| `make plots` | runs the ac, loop and startup benches at the three corners and the model records, and redraws the datasheet's plots in doc/ |
| `make picture` | redraws doc/gm_core_layout.png from the built GDS |
| `make cmrr_200`, `make crossings`, `make startup_ramps` | the runs outside CI: CMRR over 200 samples, the short benches at the four crossings, and start-up from four supply ramps with two vref sources at every corner and crossing; each writes to build/runs/ |

One offset run (one mismatch sample, 20 µs transient of the whole amplifier) takes 1.5 s of one core. The model bench takes about 15 s of one core at each corner. The whole of CI (`bash .ci/run`, with `signoff run` on both configurations, the model bench and the two circuit faults) took 3 min 24 s on 8 cores (18 CPU-minutes) in a fresh clone with an empty HOME, so about 10 minutes are expected on 2 cores (estimated from the CPU time, not run).

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block: ssf, divider, summer, bias, and the levels above them (gm_core, bulsia) |
| layout/ | gm_core.py, the script that draws the core; rules.py, which measures LU.b and the wide-metal spacing rules on its GDS; picture.py, which draws doc/gm_core_layout.png |
| benches/ | ngspice decks, one a row of the specification, ssf_loop.py (the follower-loop probe), model_bench.py (the model's parameters from block simulations and its comparison with the transistors), startup_ramp.sp and crossings.toml for the runs outside CI |
| model/ | bulsia.sv, the real-number model; tb/, its testbenches; params/, its parameters at tt, slow_cold and fast_hot, generated by `make model_params`; records.py, the figures of the model records |
| signoff/ | bulsia.toml (the whole amplifier), gm_core.toml (the drawn core), the locked limits they include, and the pending list |
| tests/ | tests of the measurement code on stand-in amplifiers and small layouts with known figures (inputs in tests/cases/), and the planted faults (tests/faults/) |
| doc/ | the datasheet, design notes, the design review, the plots and plots.py, which generates them (the layout picture comes from layout/picture.py) |
