bulsia datasheet
================

bulsia is an indirect-current-feedback instrumentation amplifier for IHP SG13G2 with a fixed gain of 10 V/V. It senses a shunt at 0.3 to 0.45 V of common mode with ±15 mV full scale and drives 0.15 to 0.45 V into 2 pF around a 0.3 V reference. Two equal super-source-follower (SSF) transconductors convert the input and a tenth of the output into currents, a current-mirror summing stage compares them, and a class-A output closes the loop, so the gain is set by a 9:1 rppd divider. A constant-gm beta multiplier biases every stage. The amplifier is built from sg13_lv MOS, rppd resistors and one cmim capacitor. The core (both SSF cells and the divider) is drawn, and its extracted netlist is simulated with the summing stage and the bias from their schematics.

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
     - high enables; low powers down, and out rests at vref through the divider
   * - inp, inn
     - input
     - differential input, no DC input current
   * - vref
     - input
     - reference for out; it sinks or sources the divider current, up to 0.75 µA
   * - out
     - output
     - v(vref) + 10·(v(inp) − v(inn))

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

The figures below are given at three corners. tt is tt devices, 1.2 V, 27 C. slow_cold is ss devices, 1.14 V, −40 C, wcs resistors and capacitors. fast_hot is ff devices, 1.26 V, 85 C, bcs resistors and capacitors. Inputs are driven through 1 kΩ with 100 ns edges and vref through 100 Ω.

Electrical characteristics
--------------------------

"Extracted" means gm_core from its extracted layout with summer and bias from their schematics. Nominal devices unless samples are named. The runs are listed after the table.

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
     - 9.963 V/V
     - 9.942 V/V (fast_hot)
     - 9.5 to 10.5 V/V
     - extracted
     - A
   * - gain error, end points
     - vd ±15 mV, vicm 0.3 V / 0.45 V
     - −0.37 / +0.10 %
     - +0.79 % (fast_hot, 0.45 V)
     - ±2.5 %
     - extracted
     - A, B
   * - gain sigma under mismatch
     - 200 samples, vicm 0.3 V
     -
     - 1.6 % (slow_cold)
     - none
     - extracted
     - D
   * - DC CMRR, mean − 3σ
     - vicm 0.3 to 0.45 V, 30 samples
     -
     - 52.4 dB (slow_cold)
     - ≥ 50 dB
     - extracted
     - A
   * - DC CMRR, mean − 3σ
     - as above, 200 samples
     -
     - 54.6 dB (slow_cold)
     - ≥ 50 dB
     - extracted
     - D
   * - input offset, sigma
     - 30 samples, vicm 0.3 and 0.45 V
     - 2.18 mV
     - 2.19 mV (slow_cold, 0.3 V)
     - ≤ 6 mV
     - extracted
     - A
   * - −3 dB bandwidth
     - 2 pF
     - 2.68 MHz
     - 2.19 MHz (slow_cold)
     - ≥ 1 MHz
     - extracted
     - A
   * - ICF loop phase margin
     - 2 pF
     - 72.6°
     - 71.1° (fast_hot)
     - ≥ 50°
     - extracted
     - A
   * - ICF loop crossover, DC loop gain
     - 2 pF
     - 1.75 MHz, 47.7 dB
     - 1.49 MHz (slow_cold), 45.1 dB (fast_hot)
     - none
     - extracted
     - A
   * - input follower loop margin
     - probe at the MF gates, worse of in phase and antiphase
     - 57.9°
     - 56.2° (slow_cold)
     - ≥ 50°
     - extracted
     - A
   * - output follower loop margin
     - as above
     - 64.3°
     - 63.2° (slow_cold)
     - ≥ 50°
     - extracted
     - A
   * - out after supply ramp
     - 100 µs ramp, out read 100 µs later, vd +10 mV held
     - 0.3999 V
     - 0.3999 V (slow_cold)
     - 0.35 to 0.45 V
     - extracted
     - A
   * - THD
     - 30 mVpp differential, 10 kHz, 2 pF
     - −85.3 dB
     - −67.3 dB (fast_hot)
     - ≤ −50 dB
     - extracted
     - A
   * - supply current, enabled
     - vd = 0, vicm 0.3 V
     - 123.4 µA
     - 180.5 µA (fast_hot)
     - ≤ 160 µA at tt
     - extracted
     - A, C
   * - input noise, integrated (stretch, missed)
     - 10 Hz to 1 MHz, estimated from .noise
     - 63.2 µVrms
     - 67.3 µVrms (fast_hot)
     - ≤ 40 µVrms
     - extracted
     - A
   * - model gain against the transistors
     - full-scale steps, model parameters from block simulations at the corner
     - −0.038 %
     - +0.044 % (fast_hot)
     - ±0.5 %
     - model and extracted
     - A, E
   * - gain error of the drawn core
     - as gain error
     - −0.37 / +0.10 %
     - +0.79 % (fast_hot, 0.45 V)
     - ±2.5 %
     - extracted
     - B

The supply current row holds at tt alone, so the fast_hot figure above 160 µA is not a miss. The gain under mismatch has no row. The noise row is a stretch goal and is missed, mostly by 1/f noise (340 nV/√Hz at 1 kHz, tt).

Supply current and powered-down output
--------------------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - supply current, enabled (run C)
     - supply current, en low (run A)
     - out, en low (run A)
     - supply current of the model, enabled / en low (run E)
   * - tt
     - 123.4 µA
     - 27 nA
     - 0.29997 V
     - 124.3 µA / 5.1 nA
   * - slow_cold
     - 79.8 µA
     - 0.35 nA
     - 0.29999 V
     - 80.4 µA / 0.15 nA
   * - fast_hot
     - 180.5 µA
     - 150 nA
     - 0.30013 V
     - 181.9 µA / 150 nA

The en-low figures of run A are averages over 50 to 55 µs after en falls, with vd = +10 mV held and vref from 100 Ω. The model's are DC operating points of the blocks with en low, so at tt and slow_cold, where the leakage nodes settle slowly, they read lower. The bias is constant-gm, so the supply current follows IB from 5.2 µA at slow_cold to 11.6 µA at fast_hot.

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - command
     - where
   * - A
     - ``signoff run signoff/bulsia.toml``
     - CI; its rows at every corner, the offset row at 30 samples of each corner, the cmrr row at 30 samples of slow_cold
   * - B
     - ``signoff run signoff/gm_core.toml``
     - CI; DRC, LVS and the gain row of the drawn core
   * - C
     - ``signoff sim signoff/bulsia.toml supply --corner tt,slow_cold,fast_hot``
     - outside CI
   * - D
     - ``make cmrr_200``
     - outside CI; recorded in the design notes
   * - E
     - ``make model_params`` (the model bench of run A at the three corners, which writes model/params)
     - CI through run A
   * - F
     - ``make model_records``
     - outside CI, on the model
   * - G
     - ``make plots``
     - outside CI; runs the ac, loop and startup benches at the three corners and draws the plots below

The short benches were also run at the four crossings of the ranges (``make crossings``) and start-up after four supply ramps with two vref sources (``make startup_ramps``). Every row held there. Their tables are in the design notes.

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

.. figure:: gm_core_layout.png

   The drawn core (11,368 µm²), from ``make picture``.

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

The parameter file has one ``name = value`` line for each parameter below, and ``#`` comment lines. A missing file, a missing, repeated or unknown name, or a value that is not a plain number stops the simulation with ``$fatal``. model/params holds one file for each corner, written by the model bench (``make model_params``).

.. list-table:: parameters (run E)
   :header-rows: 1

   * - parameter
     - from
     - tt
     - slow_cold
     - fast_hot
   * - gain_vv
     - gm_in / (gm_out · divider ratio) · T0 / (1 + T0)
     - 9.9593
     - 9.9688
     - 9.9461
   * - divider ratio
     - the divider alone, out 0.15 and 0.45 V
     - 0.100000
     - 0.100000
     - 0.100000
   * - gm_in, gm_out
     - each ssf cell at its own common mode (0.3 V), ±15 mV, the other cell balanced, sa and sb held
     - 92.82, 92.82 µS
     - 85.89, 85.89 µS
     - 100.46, 100.45 µS
   * - T0
     - ICF loop opened at out
     - 47.72 dB
     - 50.06 dB
     - 45.10 dB
   * - pole_hz
     - −3 dB frequency of T/(1 + T) from the same loop
     - 2.675 MHz
     - 2.192 MHz
     - 3.319 MHz
   * - offset_v
     - the cells, vd = 0
     - below 1 nV
     - below 1 nV
     - below 1 nV
   * - cm_vv
     - the cells, vicm 0.3 to 0.45 V
     - below 1 nV/V
     - below 1 nV/V
     - below 1 nV/V
   * - idd_a
     - each block's own supply, vd = 0
     - 124.3 µA
     - 80.4 µA
     - 181.9 µA
   * - idd_off_a
     - each block's own supply, en low
     - 5.1 nA
     - 0.15 nA
     - 150 nA
   * - out_min_v, out_max_v
     - the summer with sb driven rail to rail, out loaded by the divider
     - 0.006, 1.191 V
     - 0.006, 1.135 V
     - 0.006, 1.248 V

The two cells are equal, so on nominal devices their offset and common-mode term cancel to below a nanovolt. The random parts are the offset sigma (2.2 mV) and the CMRR under mismatch (52.4 dB at mean − 3σ) of the table above. A chip simulation that needs a mismatch case sets offset_v and cm_vv in a parameter file of its own, for example 6.6 mV for 3σ of offset and 2.4e-3 for 52.4 dB of CMRR.

.. list-table:: agreement with the transistors (run A, bench model)
   :header-rows: 1

   * - corner
     - transistors, function steps
     - model, same steps in Icarus
     - difference
   * - tt
     - 9.9631 V/V
     - 9.9593 V/V
     - −0.038 %
   * - slow_cold
     - 9.9729 V/V
     - 9.9688 V/V
     - −0.042 %
   * - fast_hot
     - 9.9417 V/V
     - 9.9461 V/V
     - +0.044 %

The model bench (benches/model_bench.py) simulates the blocks through the netlist that signoff supplies, so it runs on the extracted core. About 0.05 % of the difference is the divider current through the 100 Ω vref source, which the transistor run includes and the model does not.

Records on the model (run F) give 9.9593, 9.9688 and 9.9461 V/V over the ±20 mV transfer curve at tt, slow_cold and fast_hot, the same at 0.3 and 0.45 V of common mode, with no deviation from the line above 2e-7 % of full scale. The spectrum at 30 mVpp and 10 kHz, 64 periods, gives a fundamental of 149.39 mV at tt (9.959 V/V) and a THD of −190 dB, which is the numerical floor. The model has no distortion below clipping, and the transistor figures of THD are those of the table above.

A chip testbench instantiates the model as any module::

   bulsia #(.PARAMS("model/params/tt.params")) amplifier (
     .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd));

and is compiled with ``iverilog -g2012`` together with model/bulsia.sv.
