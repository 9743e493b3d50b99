Design notes
============

bulsia is built as the plan describes, with two departures that the first simulations forced: the MF and ML devices of every ssf half are cascoded from a new bias line vbc, and the summer takes en instead of the unused vbp. Both are covered by the design review (DR-12 to DR-14). The core (gm_core: both ssf cells and the divider) is drawn by layout/gm_core.py, and every row is judged with its extracted netlist, while summer and bias are simulated from their schematics. Every figure below says whether it comes from the schematic or from the extracted core, and names its run.

Blocks
------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - contents
   * - bulsia
     - vdd vss en inp inn vref out
     - gm_core, summer, bias
   * - gm_core
     - vdd vss inp inn out vref sa sb vbp vbn vbc
     - two ssf and the divider
   * - ssf
     - vdd vss inp inn op on vbp vbn vbc
     - two SSF halves (MD, MSU, MS, MF, ML, cascodes MFC and MLC) and R between vap and van
   * - divider
     - out fb vref vss
     - R1 (nine units in series) and R2 (one unit); vss is the substrate under the rppd bodies
   * - summer
     - vdd vss en sa sb out vbn
     - PMOS mirror, PMOS output device, NMOS sink with a power-down switch, Rz and Cc, power-down pull-up on sb
   * - bias
     - vdd vss en vbp vbn vbc
     - beta multiplier (ratio 8, 25 kΩ), start-up, enable inverter, cascode bias, power-down switches

Every resistor is the 20 kΩ unit ``rppd w=1u l=77.6u`` (20.01 kΩ at res_typ, 27 C). Current sources are built from two units: the P unit (``sg13_lv_pmos w=80u l=4u ng=8``, 8 µA at vbp) and the N unit (``sg13_lv_nmos w=16u l=4u ng=4``, 8 µA at vbn). Copies are repeated instances, never ``m=``.

The schematics set no ``as``, ``ad``, ``ps`` or ``pd`` on any device, so the kit computes the junction areas from ``w`` and ``ng``. The long nets of summer and bias carry wire-load capacitors of 10 to 30 fF, marked as estimates. ssf and divider carry none, because the extracted gm_core brings the drawn wiring and the junction areas of the drawn fingers.

Operating point
---------------

.. list-table:: measured at tt, nominal devices (block benches on the schematic, the last two rows on the extracted core)
   :header-rows: 1

   * - quantity
     - value
     - source
   * - IB (P-unit and N-unit load)
     - 7.91 µA and 8.05 µA
     - bias block bench
   * - IB at slow_cold and fast_hot
     - 5.15 µA and 11.56 µA
     - bias block bench
   * - va at vicm 0.3 V, x
     - 0.628 V, 0.347 V
     - ssf block bench, before the cascodes
   * - P unit VSG, N unit VGS (tt, ss −40 C, ff 85 C)
     - 0.42, 0.49, 0.34 V and 0.30, 0.36, 0.24 V
     - bias block bench
   * - supply current
     - 123.4 µA
     - ``signoff sim signoff/bulsia.toml supply --corner tt``
   * - ICF loop: DC gain, crossover, margin
     - 47.7 dB, 1.75 MHz, 72.6°
     - ``signoff sim signoff/bulsia.toml loop --corner tt``

The constant-gm bias moves IB from 5.2 µA at slow_cold to 11.6 µA at fast_hot. The supply current follows it from 80 µA at slow_cold to 180 µA at fast_hot, which the specification does not limit (its row holds at tt alone).

Measurement code
----------------

Gain, offset, THD, CMRR, bandwidth, loop margin, supply current and noise are computed by ngspice inside the decks. Each of these decks is also run by the tests on a stand-in amplifier with known figures (a known gain, offset, second harmonic, pole, common-mode gain, loop, supply current or resistor noise), in both signs or at two sizes, and on a missing or broken amplifier, which must fail. The follower-loop probe (benches/ssf_loop.py) has tests of its netlist rewrite on a hierarchical gm_core and on a flat one written as the extraction writes it (renumbered devices, drain and source swapped, wiring capacitors), of its return-ratio arithmetic on a loop with a known answer, of the margin of a two-pole loop, of the choice of the worse mode in both orders, and of missing and garbled simulation output. The rule script (layout/rules.py) is tested on small layouts that pass and fail each rule by 0.01 to 0.1 µm, with the worst tie distance listed first and last, and on missing, empty and garbled files. The startup and startup_ramp benches have no stand-in test: their figures are plain measurements of voltages and of the start-up device current at fixed times. The ramp bench's check for a run that stops short was tried at slow_cold on a 10 ms ramp with the step allowed to grow to 3, 10 and 20 µs: five of the six runs stopped with 'timestep too small', and signoff gave each no value, so none could pass.

The model bench (benches/model_bench.py) is tested end to end on linear stand-ins for gm_core, summer and bias with known transconductances, divider, offset, common-mode term, loop and supply currents. It must give each back (the divider ratio and the transconductances within 0.1 %, the closed-loop pole within 2 % of a two-pole loop's), follow an unequal input cell into the model's gain, keep the sign of a negative offset, and fail on a swapped output cell and on a missing netlist. Its arithmetic is tested on raw currents with a known answer and on a single-pole loop, and its reading of ngspice output on empty, missing, garbled and error-marked lines, all of which must fail. The model's own testbench (model/tb/bulsia_tb.sv, ``make model_test``) checks the effect of each parameter on a known set and refuses eleven bad parameter files and a missing one. model/records.py is tested on synthetic sines with known harmonics and on lines of known gain, in both orders where it picks a worst, and on missing, headless and garbled records. doc/plots.py reads its curves with the same checks and is tested on small files.

Real-number model
-----------------

model/bulsia.sv carries the closed-loop gain, the input offset, one dominant pole, a common-mode term, the output range and the supply current, and reads them from a parameter file. The model bench builds each from the blocks at the corner, through the netlist that signoff supplies, so on the extracted core:

- The divider's two rppd ends on fb are moved to a net of their own, so the divider alone is driven from out (0.15 and 0.45 V) while the output cell takes fb from a source.
- Each cell is driven by ±15 mV at its own common mode (the input cell at 0.3 V, the output cell at vref) with the other held balanced, out held at vref, and sb held at the level that the summer's mirror gives sa. The difference of the currents that the core sinks from sb and sa is 2·gm_in·vd − 2·gm_out·vf, so the loop settles where it is zero.
- The loop bench runs as it stands, with the ICF loop opened at out. T0 multiplies the gain by T0/(1 + T0), and the −3 dB frequency of T/(1 + T) is the model's pole.
- The supply current is the sum of each block's own supply at the balanced point, and with en low and sb and out free.
- The output range is that of the summer with sb driven from rail to rail and out loaded by the divider.

gain_vv = gm_in/(gm_out·ratio)·T0/(1 + T0). The whole amplifier then runs the function bench's steps once, the model runs the same steps in Icarus, and the two gains are compared (``signoff run signoff/bulsia.toml``, bench model, extracted core): −0.038 % at tt, −0.042 % at slow_cold and +0.044 % at fast_hot against the ±0.5 % row. The model's pole (2.68 MHz at tt) agrees with the ac bench's −3 dB bandwidth (2.68 MHz), and its supply current (124.3 µA at tt) reads 0.8 % above the supply bench's 123.4 µA. The blocks run holds sb at the level of sa rather than where the loop sets it, which changes the output device's current; that cause was not separated from others.

On nominal devices the two cells cancel each other's offset and common-mode response to below 1 nV, so the model's offset_v and cm_vv are systematic figures only. The offset sigma and the CMRR under mismatch stay figures of the offset and cmrr rows, and the datasheet says how to set them in a parameter file of one's own.

The planted divider fault (below) was run through the model bench on a patched copy (``signoff sim signoff/bulsia.toml model --corner tt``, extracted core of the copy): the divider ratio read 0.11111 and the model's gain 8.966 V/V against 8.970 V/V from the transistors (−0.049 %), so the slip reaches the model through its block simulation.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - slip
     - caught by (``signoff run``)
   * - tests/faults/md_well_tie_open.patch (signoff/gm_core.toml)
     - each driver's well tie placed without its via to the source strap
     - LVS
   * - tests/faults/divider_r1_bypass.patch
     - the upper end of r1h on fb instead of n8, in the divider netlist and in the drawn core, so R1 has eight units
     - function_typical: 8.970 V/V at tt
   * - tests/faults/miller_cap_small.patch
     - the Miller capacitor drawn 10 by 10 µm instead of 31.6 by 31.6 µm (about 0.15 pF)
     - phase_margin: −2.3° at tt, −0.5° at slow_cold, −4.0° at fast_hot

Figures of the two circuit faults come from ``signoff run signoff/bulsia.toml --only faults`` on a copy with the entries added, and the tt and slow_cold margins of the Miller fault from ``signoff sim signoff/bulsia.toml loop`` on the patched copy. The divider fault keeps LVS matched (``signoff run signoff/gm_core.toml`` on the patched copy), so it is a design slip and not a drawing error.

Follower loop measurement
-------------------------

The ssf bench flattens gm_core, finds each MF as the NMOS whose gate is a cell's x net and whose drain or source is that cell's va net or the far end of a cascode on it, and breaks each MD-MF loop at the MF gates with a series source and a current injection. It runs alike on the schematic and on the extracted netlist, whose nets keep their schematic names (xin_vap, xin_xp and so on) once LVS matches. It drives the two halves of a cell in phase and in antiphase, and reports the lower margin. The amplifier loop is closed at DC and opened above 1 kHz in that bench, so that fb is an AC ground and the output cell is measured as the input cell is. The closed-loop estimate T = H/(1 − H) from v(va)/v(in) was compared with it once, at tt on the schematic (``signoff sim signoff/bulsia.toml ssf --corner tt``):

.. list-table::
   :header-rows: 1

   * - cell, mode
     - probe: margin, crossover
     - closed-loop estimate
   * - input, in phase
     - 57.8°, 43.6 MHz
     - never crosses 0 dB
   * - input, antiphase
     - 81.0°, 24.0 MHz
     - 125.2°
   * - output, in phase
     - 64.9°, 34.0 MHz
     - never crosses 0 dB
   * - output, antiphase
     - 79.0°, 20.7 MHz
     - not measured

The closed-loop estimate is unusable. In phase, MD's gate capacitance couples the input onto va and H never falls below 0.64, so H/(1 − H) never crosses 0 dB. In antiphase it reads 44° high. Only the probe figure is held to the rows. The closed-loop figures are still printed by the bench.

Drawn core
----------

layout/gm_core.py places every device of gm_core as one SG13_dev PCell with the schematic's w, l and ng, draws gate bars, contacts and Metal2 straps on each, and joins every net with one Metal4 trunk fed by Metal3 drops. ``make layout`` writes build/gds/gm_core.gds (11,368 µm²), and doc/gm_core_layout.png is drawn from it by layout/picture.py. The transistors stand in a stack 72 µm wide: the eight P units on top in one n-well, the four drivers and the four N units below, and the followers, copies and their cascodes at the bottom. The resistor array stands beside the stack.

.. list-table:: placement and matching (a and b are the p and n halves of xin, c and d those of xout)
   :header-rows: 1

   * - group
     - order
     - matched for
   * - MSU, eight P units
     - four rows of two: b a, d c, c d, a b
     - all four halves share one centroid, so the p and n halves match for offset and xin and xout match for gain
   * - MD, four drivers
     - cross-quad: a c over d b, each in its own n-well
     - a and b, and c and d, share a centroid on the diagonals, for offset
   * - MS, four N units
     - cross-quad: a c over d b
     - as MD, for the bias current of each half
   * - MF and ML, eight devices
     - one row: MF a b c d, then ML a b c d, cascodes directly above
     - every ML stands four pitches from its MF, so a linear gradient gives every half the same copy ratio
   * - rppd, 14 units and two dummies
     - D R1a R1b R1c R1d Ro Ri R2 R1e Ri Ro R1f R1g R1h R1i D
     - Ri and Ro of both cells share the array's centre, and R1 (centroid 7.56) and R2 (slot 7) sit within half a pitch of it, so that R and the divider ratio track

One R2 unit and nine R1 units cannot share a centroid exactly in one row, so R1 and R2 stand half a pitch apart. The dummies are tied to vss at both ends, and LVS drops them.

The P units share one n-well with three vdd tie strips, each driver has its own n-well tied to its own va, and three vss tie strips run through the NMOS rows. Every port and the va, x, mf and ml nets of both cells are labelled on Metal4 text with their flat schematic names (xin_vap, xout_xn). The extracted netlist takes its names from the schematic once LVS matches, and the labels keep them where it does not.

.. list-table:: extracted wiring capacitance, ``signoff extract signoff/gm_core.toml gm_core``
   :header-rows: 1

   * - net
     - total
     - to vdd and vss
   * - xin_vap, xin_van
     - 56.6, 57.8 fF
     - 12.8, 10.0 fF
   * - xout_vap, xout_van
     - 59.7, 57.9 fF
     - 11.2, 12.5 fF
   * - xin_xp, xin_xn
     - 31.0, 32.0 fF
     - 14.4, 13.5 fF
   * - xout_xp, xout_xn
     - 33.1, 32.7 fF
     - 14.2, 14.4 fF

The schematic's first estimate was 25 fF on va and 15 fF on x. The drawn va carries about twice that, most of it between the va straps and the vbp, input and x straps inside the P-unit and driver footprints. The input follower margin reads 56.2° at slow_cold on the extracted core against 56.0° on the schematic without wire loads (``signoff sim signoff/bulsia.toml ssf``, with and without ``--schematic``). The added wiring was not separated from the other differences of the extracted netlist (the drawn junction areas of each finger among them).

``signoff run signoff/gm_core.toml`` finds no DRC error in the kit's deck and an LVS match (43 devices and 28 nets on each side after merging), and catches the planted layout fault (tests/faults/md_well_tie_open.patch, whose driver wells float, fails LVS). ``make rules`` measures LU.b and the wide-metal spacing rules with layout/rules.py: the worst distance from an N+ area to a substrate tie is 7.26 µm (limit 20 µm) and no wide-line space is short. signoff does not take those two figures as rows of gm_core.toml (see signoff/pending), so ``make rules`` (layout/rules.py --check) gates them in CI. Antenna and density rules are not run, extraction is capacitance only (signoff's default), and the ports lie on interior Metal4 trunks, which a level above must bring out.

Magic extracts the poly body of each rppd unit as a floating node of its own, with about 12 fF to vss and below 1 fF to its neighbours, which signoff ties off through 1e15 Ω. The rppd units themselves keep their third terminal on vss, and the kit's rppd model carries the body capacitance there (its postsim switch, which would take that capacitance out, is left at 0), so the drawn body capacitance is not counted twice on the resistor ends.

Corners and mismatch
--------------------

The runs below are make targets outside CI. Each ran on the extracted gm_core with summer and bias from their schematics, nominal devices unless samples are named.

CMRR over 200 samples
   ``make cmrr_200`` runs the cmrr bench at slow_cold with 200 mismatch samples. The per-sample CMRR has a mean of 87.3 dB and a sigma of 10.9 dB, so mean − 3σ is 54.6 dB against the 50 dB row. The output shift from vicm 0.3 to 0.45 V has a sigma of 132 µV, 13.2 µV at the input, against the 10 µV budget of the plan. The row holds, so no change was made. The schematic gave 57.6 dB, a sigma of 9.2 dB and 14.8 µV in the same run before the core was drawn. The same run shows the gain of the amplifier under mismatch, from the bench's ±15 mV sweep at 0.3 V: its sigma is 0.158 V/V (1.6 %), spread from 9.49 to 10.38 V/V over the 200 samples. The gain_error row holds on nominal devices only.

Crossings
   ``make crossings`` runs the short benches of every block at the four crossings that the specification's ranges allow. No block stopped working and every row held, so no crossing became a row of its own:

   .. list-table::
      :header-rows: 1

      * - figure (row)
        - ss, −40 C, 1.14 V, bcs
        - ff, 85 C, 1.14 V, bcs
        - tt, bcs
        - tt, wcs
      * - function gain (9.5 to 10.5 V/V)
        - 9.972
        - 9.942
        - 9.962
        - 9.964
      * - gain error at vicm 0.3 and 0.45 V (±2.5 %)
        - −0.28, +0.13
        - −0.58, +0.78
        - −0.38, +0.19
        - −0.36, +0.03
      * - bandwidth (≥ 1 MHz)
        - 3.67 MHz
        - 3.35 MHz
        - 3.51 MHz
        - 2.10 MHz
      * - ICF phase margin (≥ 50°)
        - 68.9°
        - 70.8°
        - 70.0°
        - 74.7°
      * - input and output follower margins (≥ 50°)
        - 56.8°, 63.5°
        - 59.8°, 65.6°
        - 58.1°, 64.4°
        - 57.6°, 64.2°
      * - out after the supply ramp (0.35 to 0.45 V)
        - 0.39996 V
        - 0.39993 V
        - 0.39998 V
        - 0.39992 V
      * - THD (≤ −50 dB)
        - −90.4 dB
        - −67.6 dB
        - −82.5 dB
        - −86.5 dB
      * - supply current (row at tt only)
        - 102.7 µA
        - 174.7 µA
        - 141.1 µA
        - 109.5 µA

   The input follower margin stays below the plan's 58° budget at most corners and crossings (56.2° at slow_cold), though its 50° row holds everywhere.

Supply ramps
   ``make startup_ramps`` runs benches/startup_ramp.sp, the startup bench's checks after supply ramps of 1 µs, 100 µs, 1 ms and 10 ms, with vref from 10 Ω and from 100 Ω, at the three corners and the four crossings (56 cases). Its rows stand in benches/crossings.toml. A run that stops short prints ``completed = 0`` and exits with an error, so it is never read as a pass. Every case completed and held: out reads 0.39988 to 0.40000 V 100 µs after the ramp, Iref equals its settled value, the start-up branch carries at most 1.5 nA (fast_hot), out rests at 0.29996 to 0.30013 V with en low and returns to 0.4 V once en is high again. Iref reaches half its value at 0.47 V of supply at tt and 0.65 V at slow_cold on the 10 ms ramp, and at 0.86 V at slow_cold on the 100 µs ramp.

   At ss, −40 C the start-up branch releases near 0.6 V of supply, while vbn is still about 0.05 V, and the beta multiplier then comes up by its own regeneration in about 2 µs. A transient whose step may grow to several µs on a slow ramp cannot follow that event and stops with 'timestep too small' (see the design failures), so the bench holds its step to 200 ns over the whole run. A step of 50 ns gave the same figures.

Supply current and the powered-down output
   .. list-table:: supply bench (``signoff sim signoff/bulsia.toml supply --corner tt,slow_cold,fast_hot``) and startup bench (``signoff run signoff/bulsia.toml``)
      :header-rows: 1

      * - corner
        - supply current, enabled
        - supply current, en low
        - out, en low
      * - tt
        - 123.4 µA
        - 27 nA
        - 0.29997 V
      * - slow_cold
        - 79.8 µA
        - 0.4 nA
        - 0.29999 V
      * - fast_hot
        - 180.5 µA
        - 150 nA
        - 0.30013 V

   The bias is constant-gm, so the supply current follows IB, and the specification limits it at tt alone. With en low the current is leakage, most of it through the four ML cascode branches of the ssf cells (vbc at vss), fed from the summer's sb pull-up and the sa mirror.

Gain spread with common mode at fast_hot
   At fast_hot the gain error moves from −0.58 % at vicm 0.3 V to +0.79 % at 0.45 V, against 0.47 % at tt. The output cell always sits at vref (0.3 V), so the spread is the input cell's. Its cause is the output conductance of the short driver MD at low VSD. MD's VSD is vicm + VSG(MD) − VGS(MF), which at fast_hot and vicm 0.3 V is 0.19 to 0.23 V. There gds/gm of MD is 0.8 to 1.2 % against 0.5 % at 0.45 V (an operating point of the gain bench at fast_hot, schematic), and the follower gain of each cell is about 1 − gds/gm. A copy of the schematic with MD at the same W/L but twice and four times the length gave a spread of 0.99 % and 0.70 % (gain bench at fast_hot), while MSU at twice its length and the vbc lift removed changed it by less than 0.03 %. MD is kept at 0.5 µm, because its gate capacitance on va sets the follower margin, and the row holds with 1.7 % to spare.

Noise by device
   The noise bench at tt, run once with a points-per-summary of 1 on the noise line, gives each device's share of the 63.2 µVrms (schematic, before the core was drawn):

   .. list-table::
      :header-rows: 1

      * - devices
        - share of the noise power
        - µVrms
      * - MD, four drivers
        - 19.0 %
        - 27.6
      * - MS, four N units
        - 18.8 %
        - 27.4
      * - MSU, eight P units
        - 16.2 %
        - 25.5
      * - summer mirror
        - 15.2 %
        - 24.6
      * - R of both cells
        - 8.4 %
        - 18.3
      * - ML
        - 7.9 %
        - 17.8
      * - divider
        - 7.5 %
        - 17.3
      * - MF
        - 6.8 %
        - 16.5
      * - everything else (bias, cascodes, output stage, Rz)
        - 0.1 %
        - 2.0

   No single group reaches the 40 µVrms stretch row when removed, so no change was made for it.

Design failures
---------------

Figures before a fix come from ``signoff sim signoff/bulsia.toml BENCH --corner CORNER`` on the schematic of that time, or, for a single block, from that block's own test decks run with ideal bias sources outside the repository. Figures after a fix come from the same command on the present schematic.

Gain error at high common mode
   The first amplifier read −3.02 % of gain error at vicm 0.45 V, tt (−1.27 % at 0.3 V). MF's drain is va, which follows the input common mode, while ML's drain sits on the summer's mirror node. With an NMOS output conductance of 0.22 to 0.27 per volt at 8 µA, the ML/MF ratio moved by 1.3 to 2.1 %. Longer MF and ML did not help enough (0.16 per volt at L = 10 µm). Fixed by cascoding MF and ML from vbc, which holds both drains at one N-unit VGS plus IB·R (one rppd unit under the bottom diode of the vbc stack): −0.37 % and +0.10 % at tt.

Low DC loop gain
   The ICF loop had 37.7 dB of DC gain, against the 46 dB (200) of the plan, because the ML drains loaded sa and sb. The cascodes of the fix above raised it to 47.7 dB.

Output at the rail when disabled
   With en low, out rose to 1.198 V instead of resting at vref. The x nodes float once MSU and MS are off, leakage turns on ML, and sb drifts low enough to turn on the output device. Fixed by pulling vbc to vss in the bias (every ML branch is cut) and by a minimum PMOS in the summer that pulls sb to vdd while en is low. Out now rests at 0.299 V and the amplifier draws 27 nA.

CMRR from MF output conductance
   Before the cascodes the cmrr row read 45.8 dB (mean − 3σ of 30 samples at slow_cold). gSU + goF was 3.4 µS against the 0.27 µS of the plan, most of it MF. With MF cascoded the row reads 55.6 dB, and the input-referred shift sigma is 15 µV against a 10 µV budget. MSU (two P units, 0.5 to 1.5 µS) is now the larger part.

Follower loop instability with the first driver
   MD at w = 160 µm, l = 1 µm gave 36° in the in-phase mode at 47 MHz. MD's bulk is tied to va, so its whole gate capacitance (0.59 pF) sits on va. Fixed with MD at w = 120 µm, l = 0.5 µm (0.19 pF and a lower VSG) and MF and ML at w = 6 µm, l = 2.7 µm. The in-phase crossover and the antiphase one pull against each other, because R/2 shunts va in antiphase only.

Short MF raised the common-mode sensitivity
   MF at w = 8 µm, l = 2 µm raised Gm but took the change of Gm from vicm 0.3 to 0.45 V to −3.1 %, through its higher output conductance. Back to l = 2.7 µm.

Summer loop gain at l = 1 µm
   The first summer (mirror and output device at l = 1 µm) left the DC loop gain at 207 at fast_hot and 89 at out = 0.15 V. Raised with l = 1.5 µm. l = 2 µm was not taken, because its output pole fell to 4.1 times the crossover.

Output sink at 0.15 V, fast_hot
   The NMOS sink (two N units) needs 0.173 V at fast_hot and is 23 mV into triode at out = 0.15 V. Its output conductance rises to 19 µS there and the loop gain falls to 115 at that end of the swing. Not fixed: a wider N unit reaches only 0.146 V and costs loop gain at rest. The gain error at fast_hot stays at −0.58 % and +0.75 % and the THD at −66.8 dB.

Bias current set by the mirror width
   With a mirror ratio of 3 (16 kΩ) IB moved 7 % for a 5 % width change, and the N-unit load ran 5 % high because the mirror PMOS sits at 0.9 V of VSD against 0.42 V on the diode. Fixed with a ratio of 8, 25 kΩ, and the mirror narrowed to 39 µm.

Bias leakage when disabled
   The eight ratio devices saw the whole supply once vbp was pulled up, and the bias drew 348 nA at fast_hot with en low. An NMOS foot switch under the resistor (about 160 Ω, 0.6 % of R) brought it to 20 nA. The start-up device leaked 11 nA at l = 0.5 µm and 1.5 nA at l = 0.13 µm, which is kept.

Probe in the closed amplifier loop
   The first run of the ssf bench read the output cell's antiphase loop with the amplifier loop closed. That loop then cancels the differential mode at low frequency, and the return ratio started near zero with a phase of 157°. The bench now opens the amplifier loop above 1 kHz.

Common-mode sweep falling back to a transient operating point
   Three of 30 samples of the cmrr bench reached their operating point only through ngspice's transient fallback, at reltol 1e-6 and 1e-7. The bench made three sweeps, each solving from scratch, and the third was tightened past what the models converge at. The bench now makes one nested sweep of common mode and difference for each tolerance (1e-6, then 3e-7), so that only the first point of each solves from scratch. No sample falls back, and the figure moves by at most 0.014 dB between the two tolerances.

Output below vref when disabled
   With en low at fast_hot, out rested at 0.277 V, 23 mV below vref (``signoff sim signoff/bulsia.toml startup --corner fast_hot``, schematic). With vbn at vss, the two sink N units still leaked 66 nA each at ff, 85 C, and the divider carried that current from vref. Fixed with an NMOS switch (w = 8 µm, l = 0.13 µm, gate en) under the sink sources. With en low the stack leaks 2.6 nA a device and out rests within 0.13 mV of vref at every corner and crossing. With en high the switch drops 2 mV at 23 µA, and the gain error at fast_hot stays at −0.58 % and +0.79 %.

Bias start on a slow supply ramp
   A 10 ms supply ramp at slow_cold stopped ngspice at 5.63 ms with 'timestep too small' once the step could grow to several µs (``signoff sim benches/crossings.toml startup_ramp --corner slow_cold --at ramp=10m --at maxstep=5u --schematic``). At ss, −40 C the start-up holds vbp near 0.35 V, which leaves the P devices too little VSG, and lets go near 0.6 V of supply while vbn is still 0.05 V. The beta multiplier then comes up by its own regeneration, and its last rise (vbn from 0.15 to 0.33 V) takes about 2 µs at 0.643 V. With step limits from 3 to 20 µs, 11 of 16 runs stopped there, with vref from 10 Ω and from 100 Ω, and trapezoidal integration stopped in 5 of 8. The node that ngspice names moves between en, vref and an ssf va node as the step changes, so neither vref nor its source resistance is the cause. Fixed in the ramp bench, which holds the step to 200 ns over the whole run. Limits from 100 ns to 2 µs completed all 32 runs at slow_cold and at the ss, −40 C, 1.14 V, bcs crossing. The start-up circuit was not changed, because the bias reaches its operating point before every measurement in all 56 cases.

First layout of the core
   The first placement stood every device in one long row. It matched LVS at once, but the kit's DRC found Metal3 and Metal4 shapes below the minimum area and P units too far from an n-well tie (LU.a). The shapes were enlarged, tie strips were added to the P-unit well, and the transistors were compacted into a stack 72 µm wide beside the resistor array, which took the wiring capacitance of each va net from about 75 fF to about 58 fF.

Model bench on a changed divider
   The first model bench took the divider to be exactly two rppd units on fb and stopped with an error on a copy with the planted divider fault, where three units touch fb (``signoff sim signoff/bulsia.toml model --corner tt`` on the patched copy). A divider slip that the bench cannot measure would never reach the model. Fixed by moving every rppd on fb to the divider's own net, at least two. On the same copy the bench then read a ratio of 0.11111 and a model gain of 8.966 V/V against 8.970 V/V from the transistors, and the tests split a flat core with a third unit on fb.
