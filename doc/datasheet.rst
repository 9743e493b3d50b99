bulsia datasheet
================

bulsia is an indirect-current-feedback instrumentation amplifier for IHP SG13G2 with a fixed gain of 10 V/V. It senses a shunt at 0.3 to 0.45 V of common mode with ±15 mV full scale and drives 0.15 to 0.45 V into 2 pF around a 0.3 V reference. Two equal super-source-follower (SSF) transconductors convert the input and a tenth of the output into currents, a current-mirror summing stage compares them, and a class-A output closes the loop, so the gain is set by a 9:1 rppd divider. A constant-gm beta multiplier biases every stage. The amplifier is built from sg13_lv MOS, rppd resistors and one cmim capacitor. The bias is drawn and matches its schematic. The drawings of gm_core and summer predate the chopped-mode parts and fail LVS, and no top cell is delivered yet (see Layout). The electrical characteristics come from the three blocks as drawn before the chopped mode, extracted with the junction of every n-well added. Figures of run K (see Runs) are of the present circuit.

Block diagram
-------------

::

     inp ─┐
     inn ─┤ ssf (input)  ── on, op ─┐
          │                         ├─ sa, sb ── summer ── out ──┬── load
      fb ─┤ ssf (output) ── op, on ─┘     (en)                   │
    vref ─┘                              fb ── divider 9:1 ──────┘
                                                └── vref
      en ── bias ── vbp, vbn, vbc ── both ssf and summer

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - 1.14 to 1.26 V
   * - vss
     - supply
     - ground and substrate
   * - en
     - input
     - high enables; low powers down, and out rests at vref, held there by a switch and the divider (see Enable)
   * - inp, inn
     - input
     - differential input, no DC input current
   * - vref
     - input
     - reference for out; it sinks or sources the divider current, up to 2.25 µA (R1 + R2 = 66.7 kΩ), so a 100 Ω source raises the gain by 0.15 %; while out is held (see Enable) it also takes the charge that out's load and the Miller capacitor return at each edge of en
   * - out
     - output
     - v(vref) + 10·(v(inp) − v(inn))
   * - chop
     - input
     - high selects the chopped mode; tie low for the static mode, which the figures below describe
   * - clk
     - input
     - chopping clock, 16 MHz ±10 %, fchop = clk/16; may be tied low while chop is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply voltage
     - 1.14 to 1.26 V
   * - temperature
     - −40 to 85 C
   * - input common mode
     - 0.3 to 0.45 V
   * - differential input, full scale
     - ±15 mV
   * - vref
     - 0.3 V from a source of 100 Ω or less
   * - output range
     - 0.15 to 0.45 V
   * - load
     - 2 pF
   * - en
     - a logic level of the vdd domain

The figures below are given at four corners. tt is tt devices, 1.2 V, 27 C. slow_cold is ss devices, 1.14 V, −40 C, wcs resistors and capacitors. fast_hot is ff devices, 1.26 V, 85 C, bcs resistors and capacitors. sf_hot is slow NMOS and fast PMOS, 1.14 V, 85 C, bcs resistors and capacitors. Inputs are driven through 1 kΩ with 100 ns edges and vref through 100 Ω.

Electrical characteristics
--------------------------

The figures of this section were measured before the switches of the chopped mode were added to gm_core and summer, with the three blocks (gm_core, summer and bias) extracted, in the runs listed after the table; "top level" means the extracted top cell with its wiring between the blocks. The README gives the static-mode figures of the present circuit, on the schematics of gm_core and summer with the bias extracted, and the chopped-mode figures at tt. Nominal devices unless samples are named. The runs are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 22 22 10 16 12 9 9

   * - parameter
     - conditions
     - tt
     - worst (corner)
     - limit
     - source
     - run
   * - gain, full-scale steps
     - vd −15 to +15 mV, vicm 0.3 V
     - 10.007 V/V
     - 10.002 V/V (fast_hot)
     - 9.5 to 10.5 V/V
     - extracted
     - A
   * - gain, full-scale steps, whole amplifier drawn
     - as above
     - 10.007 V/V
     - 10.002 V/V (fast_hot)
     - 9.5 to 10.5 V/V (own row)
     - top level
     - H
   * - gain error, mean − 3σ and mean + 3σ
     - vd ±15 mV, 30 samples, vicm 0.3 V / 0.45 V
     - −1.34, +1.59 / −1.23, +1.70 %
     - +2.24 % (slow_cold, 0.3 V)
     - ±2.5 %
     - extracted
     - A
   * - gain error, mean of the samples
     - as above
     - +0.12 / +0.23 %
     - +0.42 % (sf_hot, 0.45 V)
     - none
     - extracted
     - A
   * - gain error, sigma
     - as above
     - 0.49 / 0.49 %
     - 0.70 % (slow_cold)
     - none
     - extracted
     - A
   * - gain sigma under mismatch
     - 200 samples, vicm 0.3 V
     -
     - 0.67 % (slow_cold)
     - none
     - extracted
     - D
   * - DC CMRR, mean − 3σ
     - vicm 0.3 to 0.45 V, 30 samples
     -
     - 70.5 dB (slow_cold)
     - ≥ 50 dB
     - extracted
     - A
   * - DC CMRR, mean − 3σ
     - as above, 200 samples
     -
     - 70.3 dB (slow_cold)
     - ≥ 50 dB
     - extracted
     - D
   * - input offset, sigma
     - 30 samples at each corner, vicm 0.3 and 0.45 V
     - 0.83 mV
     - 0.84 mV (slow_cold, 0.3 V)
     - ≤ 6 mV
     - extracted
     - A
   * - −3 dB bandwidth
     - 2 pF
     - 3.50 MHz
     - 2.89 MHz (slow_cold)
     - ≥ 1 MHz
     - extracted
     - A
   * - ICF loop phase margin
     - 2 pF
     - 65.6°
     - 59.3° (sf_hot)
     - ≥ 50°
     - extracted
     - A
   * - ICF loop crossover, DC loop gain
     - 2 pF
     - 2.01 MHz, 62.5 dB
     - 1.76 MHz (slow_cold), 58.0 dB (fast_hot)
     - none
     - extracted
     - A
   * - input follower loop margin
     - probe at the MF gates, worse of in phase and antiphase
     - 70.1°
     - 69.0° (slow_cold)
     - ≥ 50°
     - extracted
     - A
   * - output follower loop margin
     - as above
     - 67.5°
     - 66.6° (slow_cold)
     - ≥ 50°
     - extracted
     - A
   * - least driver VSD
     - out at 0.15 and 0.45 V, vicm 0.3 and 0.45 V
     - 0.363 V
     - 0.303 V (sf_hot)
     - ≥ 0.2 V (own row)
     - extracted
     - A
   * - out after supply ramp
     - 100 µs ramp, out read 100 µs later, vd +10 mV held
     - 0.4001 V
     - 0.4001 V (fast_hot)
     - 0.35 to 0.45 V
     - extracted
     - A
   * - out after re-enable
     - en low for 60 µs, out read 140 µs after en rises
     - 0.4001 V
     - 0.4001 V (fast_hot)
     - 0.35 to 0.45 V (own row)
     - extracted
     - A
   * - out with en low
     - 55 µs after en falls
     - 0.3000 V
     - 0.3000 V (fast_hot)
     - 0.295 to 0.305 V (own row)
     - extracted
     - A
   * - out through the edges of en, lowest / highest
     - en falls 200 µs after a 100 µs supply ramp and rises 60 µs later, vd +10 mV held
     - 0.271 / 0.446 V
     - 0.257 V (slow_cold) / 0.455 V (sf_hot)
     - 0.1 to 0.5 V (own rows)
     - extracted
     - A
   * - out valid after en falls / rises
     - as above; the last time out stands more than 5 mV from where it settles; the present circuit's are in Enable
     - 0.07 / 4.8 µs
     - 0.09 µs (sf_hot) / 8.8 µs (slow_cold)
     - none
     - extracted
     - A
   * - ICF loop gain at 10 Hz, out at 0.15 / 0.3 / 0.45 V
     - out held by −15, 0 and +15 mV at the input, loop opened at out
     - 948 / 1326 / 1535
     - 265 (fast_hot, 0.15 V)
     - ≥ 100 / ≥ 150 / ≥ 100 (own rows)
     - extracted
     - A
   * - start-up branch current
     - bias running
     - 0.02 nA
     - 1.5 nA (fast_hot)
     - ≤ 5 nA (own row)
     - extracted
     - A
   * - THD
     - 30 mVpp differential, 10 kHz, 2 pF
     - −84.0 dB
     - −76.1 dB (fast_hot)
     - ≤ −50 dB
     - extracted
     - A
   * - supply current, enabled
     - vd = 0, vicm 0.3 V
     - 145.4 µA
     - 212.8 µA (fast_hot)
     - ≤ 160 µA at tt
     - extracted
     - A, C
   * - input noise, integrated (stretch)
     - 10 Hz to 1 MHz, estimated from .noise
     - 36.3 µVrms
     - 38.0 µVrms (sf_hot)
     - ≤ 40 µVrms
     - extracted
     - A
   * - model gain against the transistors
     - full-scale steps, model parameters from block simulations at the corner
     - −0.148 %
     - −0.150 % (sf_hot)
     - ±0.5 %
     - model and extracted
     - A, E
   * - gain error of the drawn core
     - as gain error, nominal devices
     - +0.07 / +0.18 %
     - +0.38 % (sf_hot, 0.45 V)
     - ±2.5 %
     - extracted
     - B

The supply current row holds at tt alone, so a figure above 160 µA at another corner is not a miss. The gain row holds mean ± 3σ of 30 samples at every corner and both common modes, with 0.26 % to spare at slow_cold, and the nominal gain error of the drawn core is its own row of run B. The noise row, a stretch goal, is met at every corner; most of the noise is white.

Enable
------

While en is low, and for a few µs after it rises, the summer holds its output device cut, out switched to vref, its output node sb tied to sa and its sink off. A timer that the bias current runs (a 0.9 pF gate charged to vdd while en is low and discharged by a 1/64 copy of an N unit once en is high) releases all four at once, so the loop takes over from a bias that already stands. Before the chopped-mode circuits, out stayed within 0.257 to 0.455 V through both edges at every corner and was valid (within 5 mV of where it settles) 0.07 to 0.09 µs after en falls (run A, extracted). In the present circuit out is valid 7.8 µs (tt), 8.6 µs (slow_cold), 10.6 µs (fast_hot) and 12.7 µs (sf_hot) after en rises (run K, nominal devices). It is not yet valid 9 µs after en rises at fast_hot and sf_hot, so a comparator on out should ignore it for 13 µs after en rises. Mismatch samples and the crossings of the ranges were not run for this figure.

While vdd ramps up with en tied to it, out is not held once the bias has started: the release timer lets go while vdd is still below its range, and on a 100 µs ramp out reaches 0.70 V at tt (60 µs into the ramp) and 0.85 V at slow_cold (76 µs), and dips to 0.19 V at fast_hot (36 µs), before it settles at its level well before the ramp ends (run G, extracted; no row limits out below 1.14 V of supply). Hold en low until vdd is within its range where out must stay near vref during power-up.

Supply current and powered-down output
--------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - supply current, enabled (run C)
     - supply current, en low (run K)
     - out, en low (run A)
     - supply current of the model, enabled / en low (run E)
   * - tt
     - 145.4 µA
     - 85 nA
     - 0.30000 V
     - 147.2 µA / 56 nA
   * - slow_cold
     - 94.0 µA
     - 8.4 nA
     - 0.30000 V
     - 95.5 µA / 4.8 nA
   * - fast_hot
     - 212.8 µA
     - 1139 nA
     - 0.30001 V
     - 215.1 µA / 743 nA
   * - sf_hot
     - 204.5 µA
     - 300 nA
     - 0.30001 V
     - 206.9 µA / 135 nA

The en-low figures of runs A and K are averages over 50 to 55 µs after en falls, with vd = +10 mV held and vref from 100 Ω. The model's are DC operating points of the blocks with en low, so where the leakage nodes settle slowly they read lower. The bias is constant-gm, so the supply current follows IB. Before the chopped-mode circuits most of the en-low current was leakage of the ML cascode branches. The split of the present circuit's en-low current was not measured, and no row limits it.

Layout
------

gm_core, summer and bias are drawn with the kit's PCells by their scripts in layout/ (``make gds`` writes each to build/gds/). No top cell is delivered yet. The drawings of gm_core and summer predate the chopped-mode parts (CH1 to CH3 and the vref resistors of CH2 in gm_core, CH4 in summer) and have no labelled shape for the ports p1, p2 and m1 (gm_core) and m1n and m2n (summer), so neither extracts nor matches its schematic. rrl, clkmon and chopclk are not drawn, and layout/bulsia.py, which places the blocks and wires the top level, is not run.

.. list-table:: drawn blocks
   :header-rows: 1

   * - block
     - size
     - area
   * - gm_core (both SSF cells and the divider)
     - 163.4 by 211.0 µm
     - 34,488 µm²
   * - summer
     - 69.0 by 118.0 µm
     - 8,146 µm²
   * - bias
     - 67.6 by 82.1 µm
     - 5,555 µm²

The kit's DRC deck finds no error in each of the three blocks (runs B and I). LVS matches the bias against its schematic (run I) and fails on gm_core and summer. Antenna and density rules were not run, and no block holds fill.

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - command
     - where
   * - A
     - ``signoff run signoff/bulsia.toml``
     - CI, before the chopped-mode circuits; its rows at every corner with the three blocks extracted, the offset rows at 30 samples of each corner, the cmrr row at 30 samples of slow_cold
   * - B
     - ``signoff run signoff/gm_core.toml``
     - CI; DRC, LVS and the gain row of the drawn core, with summer and bias from their schematics
   * - C
     - ``signoff sim signoff/bulsia.toml supply --corner tt,slow_cold,fast_hot,sf_hot``
     - outside CI
   * - D
     - ``make cmrr_200``
     - outside CI; recorded in the design notes
   * - E
     - ``make model_params`` (the model bench of run A at the four corners, which writes model/params)
     - CI through run A
   * - F
     - ``make model_records``
     - outside CI, on the model
   * - G
     - ``make plots``
     - outside CI; runs the ac, loop and startup benches at the three corners and draws the plots below
   * - H
     - ``signoff run signoff/bulsia_drawn.toml``
     - CI; DRC and LVS of the whole amplifier and the function row on the extracted top cell
   * - I
     - ``signoff run signoff/summer.toml`` and ``signoff run signoff/bias.toml``
     - CI; DRC, LVS and one row of each drawn block, the rest from the schematics
   * - J
     - ``make model_spread``
     - outside CI; the offset bench at 30 samples of each corner and vicm 0.3 and 0.45 V, and the cmrr bench at 30 samples of each corner, with the three blocks extracted; its samples and statistics are committed in model/params/spread
   * - K
     - ``signoff run signoff/bulsia.toml``
     - CI, the present circuit; chop and clk low, gm_core, summer, rrl and clkmon from their schematics, chopclk's gate netlist on the kit's standard-cell SPICE, the bias extracted; the startup bench's figures

The short benches were also run at the seven crossings of the ranges (``make crossings``, with sf and fs at 1.14 V, hot and cold) and start-up after four supply ramps with two vref sources (``make startup_ramps``), with the core extracted and summer and bias from their schematics, before those two were drawn. Every row held there. Their tables are in the design notes.

Typical curves
--------------

.. figure:: closed_loop_gain.png

   Closed-loop gain against frequency, 2 pF load, extracted, run G.

.. figure:: icf_loop.png

   ICF loop gain and phase, loop opened at out by a series voltage and a shunt current probe, extracted, run G.

.. figure:: startup.png

   Supply and out during and after a 100 µs supply ramp with vd = +10 mV held, extracted, run G.

.. figure:: model_transfer.png

   Static transfer curve of the real-number model at both ends of the common-mode range, model, run F.

.. figure:: bulsia_layout.png

   The whole amplifier as drawn before the chopped mode (165.4 by 350.7 µm, seven pins), which is not delivered now: the core on top, the summer and the bias below it, and the channel of Metal4 tracks between them.

.. figure:: gm_core_layout.png

   The drawn core without the chopped-mode parts (163.4 by 211.0 µm, 34,488 µm²), from ``make picture``: the copy array at the bottom left, the cascodes, N units and drivers above it, the P units on top, and the resistor array on the right.

Real-number model
-----------------

model/bulsia.sv is a real-number SystemVerilog model of the amplifier at its pins for the chip's simulations. It runs in Icarus Verilog with ``-g2012``. Every ``STEP_NS`` it moves out towards its target through one pole:

| target = vref + gain_vv·(vd + offset_v + cm_vv·(vcm − vref)), with vd = inp − inn and vcm = (inp + inn)/2
| target clipped to out_min_v and out_max_v, and to vss and vdd
| out += (target − out)·(1 − exp(−2π·pole_hz·Δt)), with Δt = STEP_NS

With en low the target is vref and idd is idd_off_a. An unknown en makes out and idd NaN until en is known again. The supply voltage bounds the output and is not otherwise checked.

.. list-table:: ports
   :header-rows: 1

   * - port
     - type
     - meaning
   * - vdd, vss
     - input real
     - supply, V
   * - en
     - input wire
     - enable
   * - inp, inn, vref
     - input real
     - input and reference, V
   * - out
     - output real
     - output, V
   * - idd
     - output real
     - supply current drawn, A

.. list-table:: module parameters
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - PARAMS
     - "bulsia.params"
     - parameter file, read once at time 0
   * - STEP_NS
     - 1.0
     - update step in ns

The parameter file has one ``name = value`` line for each parameter below, and ``#`` comment lines. A missing file, a missing, repeated or unknown name, or a value that is not a plain number stops the simulation with ``$fatal``. model/params holds one file for each corner, written by the model bench (``make model_params``), and model/params/spread two more for each corner with the offset and common-mode spread of the mismatch samples.

.. list-table:: parameters (run E)
   :header-rows: 1

   * - parameter
     - from
     - tt
     - slow_cold
     - fast_hot
     - sf_hot
   * - gain_vv
     - gm_in / (gm_out · divider ratio) · T0 / (1 + T0)
     - 9.9925
     - 9.9936
     - 9.9875
     - 9.9886
   * - divider ratio
     - the divider alone, out 0.15 and 0.45 V
     - 0.100000
     - 0.100000
     - 0.100000
     - 0.100000
   * - gm_in, gm_out
     - each ssf cell at its own common mode (0.3 V), ±15 mV, the other cell balanced, sa and sb held
     - 223.34, 223.34 µS
     - 206.10, 206.10 µS
     - 238.73, 238.73 µS
     - 242.90, 242.89 µS
   * - T0
     - ICF loop opened at out
     - 62.45 dB
     - 63.88 dB
     - 58.02 dB
     - 58.76 dB
   * - pole_hz
     - −3 dB frequency of T/(1 + T) from the same loop
     - 3.564 MHz
     - 2.952 MHz
     - 4.235 MHz
     - 4.196 MHz
   * - offset_v
     - the cells, vd = 0
     - below 1 nV
     - below 1 nV
     - below 1 nV
     - below 1 nV
   * - cm_vv
     - the cells, vicm 0.3 to 0.45 V
     - below 1 nV/V
     - below 1 nV/V
     - below 1 nV/V
     - below 1 nV/V
   * - idd_a
     - each block's own supply, vd = 0
     - 147.2 µA
     - 95.5 µA
     - 215.1 µA
     - 206.9 µA
   * - idd_off_a
     - each block's own supply, en low; the parameter files predate the chopped-mode circuits and read lower than the present circuit with en low (run K)
     - 56 nA
     - 4.8 nA
     - 743 nA
     - 135 nA
   * - out_min_v, out_max_v
     - the summer with sb driven rail to rail, out loaded by the divider
     - 0.019, 1.183 V
     - 0.021, 1.128 V
     - 0.018, 1.239 V
     - 0.019, 1.118 V

.. list-table:: agreement with the transistors (run A, bench model)
   :header-rows: 1

   * - corner
     - transistors, function steps
     - model, same steps in Icarus
     - difference
   * - tt
     - 10.007 V/V
     - 9.9925 V/V
     - −0.148 %
   * - slow_cold
     - 10.007 V/V
     - 9.9936 V/V
     - −0.137 %
   * - fast_hot
     - 10.002 V/V
     - 9.9875 V/V
     - −0.143 %
   * - sf_hot
     - 10.004 V/V
     - 9.9886 V/V
     - −0.150 %

The model bench (benches/model_bench.py) simulates the blocks through the netlist that signoff supplies, so it runs on the extracted core. Nearly all of the difference, 0.15 %, is the divider current through the 100 Ω vref source (100 Ω against the divider's 66.7 kΩ), which the transistor run includes and the model does not.

Records on the model (run F) give 9.9925, 9.9936, 9.9875 and 9.9886 V/V over the ±20 mV transfer curve at tt, slow_cold, fast_hot and sf_hot, the same at 0.3 and 0.45 V of common mode, with no deviation from the line above 2e-7 % of full scale. The spectrum at 30 mVpp and 10 kHz, 64 periods, gives a fundamental of 149.89 mV at tt (9.992 V/V) and a THD of −188 dB, which is the numerical floor. The model has no distortion below clipping, and the transistor figures of THD are those of the table above.

A chip testbench instantiates the model as any module::

   bulsia #(.PARAMS("model/params/tt.params")) amplifier (
     .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd));

and is compiled with ``iverilog -g2012`` together with model/bulsia.sv.

Offset and common-mode spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block simulations of the model bench have no mismatch, so offset_v and cm_vv of the nominal files are below 1 nV and 1 nV/V. To simulate a chip with the spread of the transistors, the testbench names one of the spread files in model/params/spread instead, for example ``PARAMS("model/params/spread/slow_cold_low.params")``. Each corner has two of them. {corner}_low.params sets offset_v and cm_vv at mean − 3σ of 30 mismatch samples and {corner}_high.params at mean + 3σ, and every other parameter is that of the corner's nominal file. Both terms of a file are at the same end, so the two files bound a mismatched amplifier at the corner and neither is a sample.

offset_v is the input-referred offset of the offset bench at vicm 0.3 V, which equals vref, so the model's common-mode term is zero there. cm_vv is the output shift of the cmrr bench from vicm 0.3 to 0.45 V at vd = 0, divided by the sample's own gain and by 0.15 V. The samples are those that signoff draws (seeds 1 to 30 at each corner) on the three extracted blocks. model/params/spread/samples.txt holds the figures of every sample and statistics.txt their mean and sigma (over n − 1).

.. list-table:: spread of the offset and of the input-referred shift from vicm 0.3 to 0.45 V, 30 samples (run J)
   :header-rows: 1

   * - corner
     - offset, mean and σ
     - shift, mean and σ
     - offset_v, low and high file
     - shift, low and high file
     - CMRR, low and high file
   * - tt
     - +0.083, 0.829 mV
     - −0.18, 2.54 µV
     - −2.403, +2.569 mV
     - −7.81, +7.44 µV
     - 85.7, 86.1 dB
   * - slow_cold
     - +0.079, 0.842 mV
     - −0.07, 4.18 µV
     - −2.446, +2.604 mV
     - −12.61, +12.47 µV
     - 81.5, 81.6 dB
   * - fast_hot
     - +0.090, 0.809 mV
     - −0.44, 1.83 µV
     - −2.336, +2.516 mV
     - −5.94, +5.05 µV
     - 88.0, 89.5 dB
   * - sf_hot
     - +0.091, 0.791 mV
     - −0.60, 1.88 µV
     - −2.283, +2.464 mV
     - −6.23, +5.04 µV
     - 87.6, 89.5 dB

The shift equals 0.15 V·cm_vv, and the CMRR of a file is ``20·log10(1/abs(cm_vv))``. The CMRR row of the electrical characteristics takes mean − 3σ of the samples' CMRR in dB, which the samples with almost no shift pull down, so it reads lower than the files.

``make model_test`` runs the model in Icarus with each of the eight files (model/tb/spread_tb.sv). It measures the offset at zero input over the gain of a +15 mV step, as the offset bench does, and the input-referred shift from vicm 0.3 to 0.45 V, and holds both to mean ± 3σ of statistics.txt within 1e-6 of the value plus 1 pV. The eight files agree with their statistics to the six digits that the check prints. The same test recomputes the statistics from samples.txt and requires every other parameter to equal the nominal file's. ``make model_params`` rewrites that part of the spread files from the committed statistics. ``make model_spread`` reruns the samples and rewrites every file of model/params/spread, in about 40 CPU-minutes (an estimate from the time of one offset run, 5.7 s, and one cmrr run, about 8 s, with the three blocks extracted; the whole target was not timed), on the cores that ``SPREAD_CORES`` sets.
