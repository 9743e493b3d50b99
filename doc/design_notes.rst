Design notes
============

bulsia is built as the plan describes, with two departures that the first simulations forced: the MF and ML devices of every ssf half are cascoded from a new bias line vbc, and the summer takes en instead of the unused vbp. Both are covered by the design review (DR-12 to DR-14). The review of the drawn core (RV-8 to RV-13) then sized MF and ML for the gain spread under mismatch, halved the driver width for headroom at sf_hot, and redrew the core with interleaved copies. Each block is drawn by a script of its own (layout/gm_core.py for both ssf cells and the divider, layout/summer.py, layout/bias.py), layout/bulsia.py places and wires them in one top cell, and every row is judged with the three blocks extracted. Every figure below says whether it comes from the schematic, from the extracted core alone (with summer and bias from their schematics, the state before the summer and the bias were drawn), from the three extracted blocks or from the extracted top cell, and names its run.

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
     - two SSF halves (MD, MSU, MS, MF, ML, cascodes MFC and MLC) and R (five units in parallel, 4 kΩ) between vap and van
   * - divider
     - out fb vref vss
     - R1 (three units in series) and R2 (three units in parallel), 66.7 kΩ in all and 6 kΩ at fb; vss is the substrate under the rppd bodies
   * - summer
     - vdd vss en sa sb out vbn vref
     - cascoded PMOS mirror with its cascode bias (replica, two lift units, an N half unit), PMOS output device with a supply switch, NMOS sink with a power-down switch, Rz and Cc, and the release: a weak pull-up on sb, a switch from sa to sb, a clamp from out to vref and a timer on vbn with three inverters (Enable edges)
   * - bias
     - vdd vss en vbp vbn vbc
     - beta multiplier (ratio 8, 25 kΩ), start-up, enable inverter, cascode bias, power-down switches

Every resistor is a 20 kΩ rppd unit, ``w=1u l=77.6u`` (20.01 kΩ at res_typ, 27 C) in the divider, summer and bias, and ``w=2u l=155.2u`` for the R of each ssf cell, whose mismatch sets part of the gain spread. Current sources are built from two units and their halves: the P unit (``sg13_lv_pmos w=80u l=4u ng=8``, 8 µA at vbp) and the N unit (``sg13_lv_nmos w=16u l=4u ng=4``, 8 µA at vbn). Each ssf half sources 2.5 P units (20 µA) and sinks 1.5 N units (12 µA) through its driver, so MF keeps IB. Copies are repeated instances, never ``m=``.

The schematics set no ``as``, ``ad``, ``ps`` or ``pd`` on any device, so the kit computes the junction areas from ``w`` and ``ng``. No schematic carries a wire-load estimate, because every block is drawn and its extracted netlist brings the drawn wiring and the junction areas of the drawn fingers. Until the summer and the bias were drawn their long nets carried estimates of 10 to 30 fF.

Operating point
---------------

.. list-table:: measured at tt, nominal devices (block benches on the schematic, the last three rows on the three extracted blocks)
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
   * - least P-unit VSD and N-unit VDS of the cells, out at 0.15 and 0.45 V, vicm 0.3 / 0.45 V
     - 0.532 / 0.390 V and 0.227 / 0.226 V
     - ``signoff run signoff/bulsia.toml``, headroom bench, three blocks extracted
   * - P unit VSG, N unit VGS (tt, ss −40 C, ff 85 C)
     - 0.42, 0.49, 0.34 V and 0.30, 0.36, 0.24 V
     - bias block bench
   * - supply current
     - 145.4 µA
     - ``signoff run signoff/bulsia.toml``, supply bench, three blocks extracted
   * - ICF loop: DC gain, crossover, margin
     - 62.5 dB, 2.01 MHz, 65.6°
     - ``signoff run signoff/bulsia.toml``, loop bench, three blocks extracted

The constant-gm bias moves IB from 5.2 µA at slow_cold to 11.6 µA at fast_hot. The supply current follows it from 94 µA at slow_cold to 213 µA at fast_hot (supply bench, three blocks extracted), which the specification does not limit (its row holds at tt alone).

The headroom bench holds out at 0.15 V and then at 0.45 V with full-scale inputs and reads the least VSD of the eight drivers, the least VSD of the P units (vdd − va) and the least VDS of the N units (x). The driver row of the project's own needs 0.2 V at every corner and common mode.

.. list-table:: headroom of the ssf devices, least over both cells, both halves and both ends of the output range (``signoff sim signoff/bulsia.toml headroom --corner tt,slow_cold,fast_hot,sf_hot``, extracted core)
   :header-rows: 1

   * - corner, vicm
     - driver VSD
     - P unit VSD
     - N unit VDS
   * - tt, 0.3 / 0.45 V
     - 0.342 / 0.342 V
     - 0.533 / 0.391 V
     - 0.273 / 0.272 V
   * - slow_cold, 0.3 / 0.45 V
     - 0.375 / 0.375 V
     - 0.398 / 0.256 V
     - 0.315 / 0.313 V
   * - fast_hot, 0.3 / 0.45 V
     - 0.297 / 0.297 V
     - 0.670 / 0.528 V
     - 0.242 / 0.241 V
   * - sf_hot, 0.3 / 0.45 V
     - 0.271 / 0.271 V
     - 0.527 / 0.385 V
     - 0.290 / 0.288 V

The least driver VSD always belongs to the output cell's fb half with out at 0.15 V, where fb sits 15 mV below vref and that half's MF carries IB + 1.5 µA. An operating point of the schematic (PSP's saturation voltage, outside the repository) gave the N units 77 mV above saturation at fast_hot and at ff, 85 C, 1.14 V, against the plan's 50 mV.

Gain under mismatch
-------------------

The gain is (gm_in/gm_out)·(R1 + R2)/R2·T0/(1 + T0), and each cell's gm is the ML/MF copy ratio of its halves over R, so the copy error δ of each half adds to the gain error as about (δa + δb − δc − δd)/2. σ(δ) is (gm/Id)·σ(ΔVth) of the pair, with the kit's 3.9 mV·µm for the NMOS threshold, so it falls with the root of the area and rises where the copies run deep in weak inversion. The copies sit at their highest gm/Id at slow_cold (cold, and 6.6 µA a copy), where the spread is widest.

Each group's share was found with the gain bench at slow_cold and vicm 0.3 V over the same 30 samples, with the mismatch of every other device switched off (``mm_ok=0``) in a copy of the schematic, run with ``signoff sim`` outside the repository:

.. list-table:: gain sigma at slow_cold, vicm 0.3 V, 30 samples, schematic, one group's mismatch on at a time
   :header-rows: 1

   * - group
     - first sizes
     - present sizes
   * - MF and ML, eight devices
     - 1.37 %
     - 0.53 %
   * - divider, ten units
     - 0.24 %
     - 0.24 %
   * - R of both cells, four units
     - 0.19 %
     - 0.09 %
   * - MS, four N units
     - 0.09 %
     - 0.08 %
   * - cascodes MFC and MLC
     - 0.06 %
     - 0.06 %
   * - MSU, eight P units
     - 0.02 %
     - 0.02 %
   * - MD, bias, summer
     - below 0.01 %
     - below 0.01 %
   * - every device
     - 1.43 %
     - 0.58 %

The copies carried 92 % of the variance, so they were sized first. Area alone at the first W/L (2.2) needs about 150 µm² a device for 0.5 % (18 by 8.1 µm below), and its gate capacitance then costs 20° of ICF margin. Half the W/L (less gm/Id) would raise VGS by an estimated 90 mV at sf_hot, which the driver headroom cannot give. MF and ML were therefore made wider as well as larger: 30 µm by 6.6 µm (198 µm², W/L 4.5, gm/Id 20 at slow_cold and 11 at sf_hot). The cell resistors went to twice the unit width and length (same value, four times the area), which halves their share. The divider was left at the unit size, because the same change there (tried below) costs 5.6° of ICF margin at fast_hot for 0.01 % of sigma.

The gate capacitance on x slows each follower loop: its in-phase crossover fell from 46 to 8 MHz and its antiphase crossover, which carries the signal, from 25 to 4 MHz (tt). The follower margins rose (the x pole is more dominant), but the output cell's follower pole sits in the ICF loop and took its margin from 72° to 53° at fast_hot. One Rz unit (20 kΩ) in place of four places a left-half-plane zero near 7 MHz against it and brings the margin back to 62°. The plan's line for the follower loops (a crossover of eight times the ICF crossover) is therefore missed, at about 2.3 times in antiphase, while the ICF margin keeps the plan's 58° at every corner and crossing.

.. list-table:: sizes tried (MF and ML w/l, driver w, other changes), schematic, ``signoff sim`` on copies outside the repository
   :header-rows: 1

   * - MF, ML
     - driver
     - other
     - gain sigma, slow_cold
     - driver VSD, sf_hot
     - ICF margin, fast_hot
     - bandwidth, slow_cold
   * - 6 / 2.7 µm
     - 120 µm
     -
     - 1.43 %
     - 0.147 V
     - 71.7°
     - 2.16 MHz
   * - 12 / 5.4 µm
     - 120 µm
     -
     - 0.77 %
     - 0.162 V
     - 63.1°
     - 2.57 MHz
   * - 18 / 8.1 µm
     - 60 µm
     -
     - 0.57 %
     - 0.203 V
     - 51.9°
     - 2.67 MHz
   * - 24 / 5.4 µm
     - 60 µm
     -
     - 0.74 %
     - 0.265 V
     - 59.1°
     - 2.67 MHz
   * - 24 / 5.4 µm
     - 60 µm
     - all resistors 2 by 155.2 µm
     - 0.68 %
     - 0.265 V
     - 53.7°
     - 2.91 MHz
   * - 30 / 6.6 µm
     - 60 µm
     - all resistors 2 by 155.2 µm
     - 0.56 %
     - 0.271 V
     - 47.2°
     - 2.84 MHz
   * - 30 / 6.6 µm
     - 60 µm
     - cell resistors 2 by 155.2 µm
     - 0.58 %
     - 0.271 V
     - 52.6°
     - 2.70 MHz
   * - 30 / 6.6 µm
     - 60 µm
     - as above, Rz two units
     - 0.58 %
     - 0.271 V
     - 56.6°
     - 2.55 MHz
   * - 30 / 6.6 µm
     - 60 µm
     - as above, Rz one unit (kept)
     - 0.58 %
     - 0.271 V
     - 63.9°
     - 2.30 MHz
   * - 30 / 6.6 µm
     - 60 µm
     - as kept, divider 2 by 155.2 µm
     - 0.57 %
     - 0.271 V
     - 58.3°
     - 2.69 MHz

A larger Cc (1.80 and 2.25 pF) also restored the margin, but took the bandwidth at slow_cold to 2.00 and 1.44 MHz with two Rz units, so it was not used.

.. list-table:: gain error over 30 samples (``signoff run signoff/bulsia.toml``, gain_error, extracted core)
   :header-rows: 1

   * - corner, vicm
     - mean
     - sigma
     - mean − 3σ, mean + 3σ
   * - tt, 0.3 V
     - −0.41 %
     - 0.36 %
     - −1.50, +0.68 %
   * - tt, 0.45 V
     - −0.10 %
     - 0.37 %
     - −1.20, +1.00 %
   * - slow_cold, 0.3 V
     - −0.30 %
     - 0.50 %
     - −1.79, +1.18 %
   * - slow_cold, 0.45 V
     - −0.05 %
     - 0.50 %
     - −1.54, +1.45 %
   * - fast_hot, 0.3 V
     - −0.64 %
     - 0.32 %
     - −1.60, +0.32 %
   * - fast_hot, 0.45 V
     - −0.14 %
     - 0.32 %
     - −1.10, +0.83 %
   * - sf_hot, 0.3 V
     - −0.61 %
     - 0.31 %
     - −1.54, +0.33 %
   * - sf_hot, 0.45 V
     - +0.08 %
     - 0.32 %
     - −0.86, +1.03 %

The plan's budget (0.7 % nominal, 0.6 % sigma) holds at every corner, and the row (±2.5 %) keeps at least 0.7 % of margin.

Measurement code
----------------

Gain, offset, THD, CMRR, bandwidth, loop margin, supply current and noise are computed by ngspice inside the decks. Each of these decks is also run by the tests on a stand-in amplifier with known figures (a known gain, offset, second harmonic, pole, common-mode gain, loop, supply current or resistor noise), in both signs or at two sizes, and on a missing or broken amplifier, which must fail. The follower-loop probe (benches/ssf_loop.py) has tests of its netlist rewrite on a hierarchical gm_core and on a flat one written as the extraction writes it (renumbered devices, drain and source swapped, wiring capacitors), of its return-ratio arithmetic on a loop with a known answer, of the margin of a two-pole loop, of the choice of the worse mode in both orders, and of missing and garbled simulation output. The headroom bench is run on a stand-in whose core nets carry known levels, with the low driver in three different halves and at three sizes, and must fail where the core nets are missing. layout/wells.py is tested on small text-described layouts with known well areas and edges, two unequal wells in either order, and wells that reach no label, two labels or no netlist, and on missing and garbled files, all of which must fail. The rule script (layout/rules.py) is tested on small layouts that pass and fail each rule by 0.01 to 0.1 µm, with the worst tie distance listed first and last, and on missing, empty and garbled files. The startup and startup_ramp decks have no stand-in test, because their figures are plain measurements of voltages and of the start-up device current at fixed times, but benches/startup.py, which finds the start-up device in any netlist of the bias, is tested on a schematic bias, on one written as the extraction writes it (renumbered fingers, drain and source swapped, unnamed nets), on netlists with no such device, with two, with a block left open or defined twice, and on a missing netlist, all but the first two of which must fail, and once end to end in ngspice. The ramp bench's check for a run that stops short was tried at slow_cold on a 10 ms ramp with the step allowed to grow to 3, 10 and 20 µs: five of the six runs stopped with 'timestep too small', and signoff gave each no value, so none could pass.

The model bench (benches/model_bench.py) is tested end to end on linear stand-ins for gm_core, summer and bias with known transconductances, divider, offset, common-mode term, loop and supply currents. It must give each back (the divider ratio and the transconductances within 0.1 %, the closed-loop pole within 2 % of a two-pole loop's), follow an unequal input cell into the model's gain, keep the sign of a negative offset, and fail on a swapped output cell and on a missing netlist. Its arithmetic is tested on raw currents with a known answer and on a single-pole loop, and its reading of ngspice output on empty, missing, garbled and error-marked lines, all of which must fail. The model's own testbench (model/tb/bulsia_tb.sv, ``make model_test``) checks the effect of each parameter on a known set and refuses eleven bad parameter files and a missing one. model/records.py is tested on synthetic sines with known harmonics and on lines of known gain, in both orders where it picks a worst, and on missing, headless and garbled records. doc/plots.py reads its curves with the same checks and is tested on small files.

Real-number model
-----------------

model/bulsia.sv carries the closed-loop gain, the input offset, one dominant pole, a common-mode term, the output range and the supply current, and reads them from a parameter file. The model bench builds each from the blocks at the corner, through the netlist that signoff supplies, so on the extracted core:

- The divider's two rppd ends on fb are moved to a net of their own, so the divider alone is driven from out (0.15 and 0.45 V) while the output cell takes fb from a source.
- Each cell is driven by ±15 mV at its own common mode (the input cell at 0.3 V, the output cell at vref) with the other held balanced, out held at vref, and sb held at the level that the summer's mirror gives sa. The difference of the currents that the core sinks from sb and sa is 2·gm_in·vd − 2·gm_out·vf, so the loop settles where it is zero.
- The loop bench runs as it stands, with the ICF loop opened at out. T0 multiplies the gain by T0/(1 + T0), and the −3 dB frequency of T/(1 + T) is the model's pole.
- The supply current is the sum of each block's own supply at the balanced point, and with en low and sb and out free.
- The output range is that of the summer with sb driven from rail to rail and out loaded by the divider.

gain_vv = gm_in/(gm_out·ratio)·T0/(1 + T0). The whole amplifier then runs the function bench's steps once, the model runs the same steps in Icarus, and the two gains are compared (``signoff run signoff/bulsia.toml``, bench model, extracted blocks): −0.148 % at tt, −0.137 % at slow_cold, −0.143 % at fast_hot and −0.150 % at sf_hot against the ±0.5 % row. The function bench drives vref through 100 Ω, and the divider's current through it raises the transistors' gain by 100 Ω/66.7 kΩ = 0.15 %, while the blocks run holds vref ideal, so nearly all of the difference is the bench's vref source and not the model. The model's pole (3.56 MHz at tt) agrees with the ac bench's −3 dB bandwidth (3.50 MHz), and its supply current (147.2 µA at tt) reads 1.2 % above the supply bench's 145.4 µA. The blocks run holds sb at the level of sa rather than where the loop sets it, which changes the output device's current; that cause was not separated from others.

On nominal devices the two cells cancel each other's offset and common-mode response to below 1 nV, so the model's offset_v and cm_vv are systematic figures only. The offset sigma and the CMRR under mismatch stay figures of the offset and cmrr rows, and the datasheet says how to set them in a parameter file of one's own.

The planted divider fault of the nine-unit divider (R1 of eight units) was run through the model bench on a patched copy (``signoff sim signoff/bulsia.toml model --corner tt``, extracted core of the copy): the divider ratio read 0.11111 and the model's gain 8.966 V/V against 8.970 V/V from the transistors (−0.049 %), so the slip reaches the model through its block simulation.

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
     - the upper end of r1b on fb instead of n2, in the divider netlist and in the drawn core, so R1 has two units
     - function_typical: 7.011 V/V at tt
   * - tests/faults/miller_cap_small.patch
     - the Miller capacitor drawn 10 by 10 µm instead of 44.7 by 44.7 µm (about 0.15 pF for 3 pF), in the schematic, from which layout/summer.py draws it
     - phase_margin: −61.8° at tt, −58.3° at slow_cold, −65.1° at fast_hot, −65.3° at sf_hot (schematic)

Figures of the divider fault come from the faults check of ``signoff run signoff/bulsia.toml`` with the three blocks extracted, and those of the Miller fault at 3 pF from ``signoff sim signoff/bulsia.toml loop --schematic`` on a patched copy, where the loop crosses over at 6.5 to 7.6 MHz. Both faults rebuild the drawn blocks (``make layout``), so each reaches the extracted netlist. With one Rz unit the Miller fault now crosses over lower and with less margin than with four (−4.0° at fast_hot before the resize). The divider fault keeps LVS matched (``signoff run signoff/gm_core.toml`` on the patched copy), so it is a design slip and not a drawing error.

Follower loop measurement
-------------------------

The ssf bench flattens gm_core, finds each MF as the NMOS whose gate is a cell's x net and whose drain or source is that cell's va net or the far end of a cascode on it, and breaks each MD-MF loop at the MF gates with a series source and a current injection. It runs alike on the schematic and on the extracted netlist, whose nets keep their schematic names (xin_vap, xin_xp and so on) once LVS matches. It drives the two halves of a cell in phase and in antiphase, and reports the lower margin. The amplifier loop is closed at DC and opened above 1 kHz in that bench, so that fb is an AC ground and the output cell is measured as the input cell is. The closed-loop estimate T = H/(1 − H) from v(va)/v(in) was compared with it once, at tt on the schematic with the first sizes (``signoff sim signoff/bulsia.toml ssf --corner tt``):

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

layout/gm_core.py reads the w, l and ng of every device from cells/ssf.spice and cells/divider.spice each time it runs, so a resize is drawn again by ``make layout`` alone. It places every device as SG13_dev PCells, draws gate bars, contacts and Metal2 straps on each, and joins every net with one Metal4 trunk fed by Metal3 drops. ``make layout`` writes build/gds/gm_core.gds (163.4 by 211.0 µm, 34,488 µm²), extracts it, and adds the n-well junctions (below). doc/gm_core_layout.png is drawn from the GDS by layout/picture.py. The transistors stand in a stack 93 µm wide: the follower and copy array at the bottom, then the cascode row, the N units, the drivers, and the P units on top. The resistor array is placed beside the stack and centred on it.

.. list-table:: placement and matching (a and b are the p and n halves of xin, c and d those of xout)
   :header-rows: 1

   * - group
     - order
     - matched for
     - why
   * - MSU, two P units and a half unit a half
     - six rows in one n-well, from the bottom: b a, d c, then the half units in two pieces each, D a b c d D and D d c b a D, then c d, a b
     - the bias current into each va
     - the full units of all four halves share one centroid, and the two pieces of each half unit cross about the same centre, so the p and n halves match for offset and xin and xout match for gain
   * - MD, two pieces a half
     - two rows: a b c d over d c b a, each piece (nine fingers) in its own n-well tied to its va
     - offset of each cell (a with b, c with d)
     - the two pieces of a half lie on a diagonal and all four halves share the centre, so a linear gradient in either direction cancels
   * - MS, three N half units a half
     - three rows of seven, from the bottom: D a D b c d D, D b d D c a D, D c d a D b D
     - IB of each half
     - every half has one piece in each row, and its columns sum to the middle one, so all four share the block's centre
   * - MF and ML, two units a device (half the fingers each)
     - eight rows of two, from the bottom: MFa MFb, MFc MFd, MLb MLa, MLd MLc, then MLc MLd, MLa MLb, MFd MFc, MFb MFa, with a dummy row above and below each block of four, a one-finger dummy at both ends of every row, and tie strips below, between and above the blocks
     - the copy ratio of each half, which sets the gain
     - each half runs MF ML ML MF up the array with one unit of each device in either column, so its MF pair and ML pair share the array's centre with the other halves, and every active finger has the same neighbours
   * - MFC and MLC
     - one row above the array: dummy, MFC a, MLC a, MLC b, MFC b, MFC c, MLC c, MLC d, MFC d, dummy
     - the drain voltage of MF against ML
     - a cascode mismatch moves only the small drain-voltage term of the copy, so one row at one height is enough
   * - rppd, 16 units and three dummies
     - D Ri Ro Ri Ro R1a R2 Ro R2 D R1b Ri R1c R2 Ri Ro Ri Ro D, one pitch for all, every unit centred on one line
     - the R of each cell and the divider ratio
     - Ri, Ro, R1 and R2 each have their centroid on the middle slot, and the right half mirrors the left with Ri and Ro, R1 and R2 exchanged, so each pair also has equal second moments

Three or five units cannot share the centre of a row of even length, so the rows of the N units and the resistor array each hold one dummy inside. The cell resistors (2 by 155.2 µm) stand in the same row as the divider units (1 by 77.6 µm). The end dummies take the size of the cell resistors beside them, and the middle dummy that of the divider units. Each half unit of MSU is drawn as two pieces of two fingers, so that it can cross, and LVS merges them with the full units in parallel. Every dummy in the follower and copy array and the source of every follower and copy is tied to vss through Metal2 straps that run out to two vertical spines at the array's sides, and the spines join the tie strips. The dummies of the N units and the P units reach the vss and vdd trunks. LVS drops every dummy.

The P units share one n-well with four vdd tie strips, each driver piece has its own n-well tied to its own va, and vss tie strips run through the NMOS rows. Every port and the va, x, mf and ml nets of both cells are labelled on Metal4 text with their flat schematic names (xin_vap, xout_xn). The extracted netlist takes its names from the schematic once LVS matches, and the labels keep them where it does not. The va trunks are placed two tracks apart to reduce their coupling.

.. list-table:: extracted wiring capacitance (Magic, without the well junctions), ``signoff extract signoff/gm_core.toml gm_core``
   :header-rows: 1

   * - net
     - total
     - to vdd and vss
   * - xin_vap, xin_van
     - 127.8, 138.8 fF
     - 22.4, 24.4 fF
   * - xout_vap, xout_van
     - 136.2, 137.1 fF
     - 17.6, 27.6 fF
   * - xin_xp, xin_xn
     - 172.9, 176.4 fF
     - 89.4, 90.8 fF
   * - xout_xp, xout_xn
     - 169.3, 160.6 fF
     - 89.3, 86.8 fF

Each va trunk reaches five resistor units, two driver pieces and four P-unit pieces, and carries about twice the wiring of the drawing with two units a cell. x carries 160 to 176 fF, mostly to vss along the gate bars and straps of its four copy units, which is small beside the gate capacitance of MF and ML at 198 µm² each. The follower margins on the extracted core, with the wells and with summer and bias from their schematics, are 67.1° (input) and 64.9° (output) at slow_cold, the worst corner, within 0.3° of the schematic's (``signoff sim`` of the ssf bench at the four corners).

The kit's Magic deck extracts no n-well junction, so the netlist that is signed off is written by layout/wells.py from the drawn GDS and Magic's netlist (the ``extracted`` key of gm_core in both configurations). The script traces every n-well through its n+ tie, contacts, vias and metal to a labelled net and adds one capacitor from that net to vss. The capacitor takes the kit's junction data at zero bias (70.13 aF/µm² of area and 471.3 aF/µm of edge), which overstates the junction at the bias that va holds. A well that reaches no label, or a net that Magic's netlist does not hold, stops the build. Each driver piece measures 208.90 µm² with 60.58 µm of edge and holds 43.2 fF, two to each va, and the P-unit well on vdd holds 540 fF. On the first drawing (one well of 141 µm² a driver, 32.5 fF) the wells took the input follower margin from 56.2° to 54.6° at slow_cold and the output follower margin by 2.1 to 2.4°, and changed no gain figure.

``signoff run signoff/gm_core.toml`` finds no DRC error in the kit's deck and an LVS match (43 devices and 28 nets on each side after merging), holds the gain row of the drawn core at the four corners (+0.03 to +0.67 %), and catches the planted layout fault (tests/faults/md_well_tie_open.patch, whose driver wells float, fails LVS). ``make rules`` measures LU.b and the wide-metal spacing rules with layout/rules.py: the worst distance from an N+ area to a substrate tie is 13.6 µm (limit 20 µm) and no wide-line space is short. signoff does not take those two figures as rows of gm_core.toml (see signoff/pending), so ``make rules`` (layout/rules.py --check) gates them in CI. Antenna and density rules are not run, extraction is capacitance only (signoff's default), and the ports lie on interior Metal4 trunks, which the top level reaches from Metal5 (Top level, below).

Magic extracts the poly body of each rppd unit as a floating node of its own, with about 12 fF to vss and below 1 fF to its neighbours, which signoff ties off through 1e15 Ω. The rppd units themselves keep their third terminal on vss, and the kit's rppd model carries the body capacitance there (its postsim switch, which would take that capacitance out, is left at 0), so the drawn body capacitance is not counted twice on the resistor ends.

Drawn summer and bias
---------------------

layout/summer.py and layout/bias.py draw the other two blocks in the manner of the core, with the helpers that the three scripts share in layout/draw.py (PCells placed one at a time, gate bars, Metal2 straps, one Metal4 trunk a net fed by Metal3 drops). Each reads its sizes from its own schematic. Both route on Metal1 to Metal4 alone, except the summer's cmim, whose bottom plate is Metal5 and whose top plate is reached through TopVia1 on TopMetal1, both inside the capacitor's own box. Single-finger devices at w = 0.15 to 1 µm and the 0.13 µm switches cannot take the straps of the shared helper, so each script carries a small helper of its own for them (a poly pad on the gate and the drain led up out of the channel). Every port and every net that a bench probes is labelled on its Metal4 trunk (sa, sb, comp, na, nb and vbcp in the summer; vbp, vbn, vbc, nstart, ndeg and nfoot in the bias). The wire-load estimates left both schematics once the blocks were drawn.

.. list-table:: placement and matching of the summer (build/gds/summer.gds, 69.0 by 118.0 µm, 8,146 µm²)
   :header-rows: 1

   * - group
     - order
     - matched for
     - why
   * - mirror (xmirror_a1, a2 on na; xmirror_b1, b2 on nb) and output device (xdrive_1, 2)
     - two rows in one n-well: D A1 B1 D1 D over D D2 B2 A2 D, one-finger dummies on vdd at the row ends
     - the sb to sa mirror ratio and the output device's density against the mirror, which set part of the offset
     - every pair lies on a diagonal about one centre, so a linear gradient cancels in either direction, and the outer fingers see the same neighbours as the inner ones
   * - cascodes (xcasc_a as A, xcasc_b as B), each drawn as two one-finger halves of 15 by 0.5 µm
     - one row above the group in the same n-well: D B A A B D at one pitch over the group's width, one-finger dummies on vdd at the ends
     - the drain voltage of the two mirror sides, na against nb
     - both cascodes share the group's centre, and with the B halves outside, na and nb run on neighbouring tracks between the group and the row with trunks of 8.4 and 10.8 µm (15.1 and 15.4 fF of wiring)
   * - cascode bias: xreplica (R), xlift_1 and 2, xcasbias
     - R at the left end of the cascode row, over the top of the rppd column that holds the lift units; xcasbias in the sink rows
     - the mirror's VSD, which is the 160 mV lift (4 µA through the two units) plus R's VSG less the cascodes' VSG
     - R has the cascodes' well, orientation and length at their current density, so its VSG follows theirs, and nlift reaches R over a 2 µm trunk
   * - sinks (xsink_1, 2), each drawn as two half units of 8 by 4 µm in two fingers, and xcasbias (C), one half unit
     - two rows above the cascodes: D s1 s2 C D over D s2 s1 D D, vss spines at the sides
     - the sink current and the 4 µA of xcasbias, copied from vbn
     - the same finger width, length and orientation as the bias's N half units, so the copies follow the reference, the common centroid keeps both sinks on one centre, and C has the neighbours that the sinks have
   * - cmim, Rz and the lift units
     - cmim (44.7 by 44.7 µm) at the bottom, flush with the right edge, with its bottom plate (Metal5) on out; Rz and the two lift units in one column of rppd units at the left edge, Rz next to the capacitor
     - the polarity of Cc and the capacitance on comp
     - the driven out node takes the bottom plate's parasitic, comp reaches Rz through 3.7 µm of TopMetal1 with no trunk of its own, and every trunk above the capacitor has a clear way up on Metal5
   * - release switches and timer: xsupply, xoff, xpre, xreset and the PMOS of the three inverters; xtimecap, xtimer, xclamp and the NMOS of the inverters
     - two columns right of the group: the PMOS one above another in the group's n-well beside its right spine, the NMOS in a column of their own right of the well, each NMOS at the height of the PMOS that it pairs with
     - nothing; they are switches and a timer
     - every vdd source lands on the group's spine and every vss source on the column's own spine, so each net of the release logic runs level between the two columns, and an upright n-tie and p-tie at the column sides keep every device within 20 µm of a tie (LU.b)

.. list-table:: placement and matching of the bias (build/gds/bias.gds, 67.6 by 82.1 µm, 5,555 µm²)
   :header-rows: 1

   * - group
     - order
     - matched for
     - why
   * - xref (R) and xwide1 to 8 (W), N half units
     - five rows of three between one-finger end dummies, from the bottom: D C D, W1 W2 W3, W4 R W5, W6 W7 W8, D D D
     - the 1:8 ratio that sets IB
     - R sits at the centre of the eight W units, so both share one centroid, and every active unit has a unit or a dummy on each side
   * - xcasbot (C)
     - centre of the bottom row of the same array
     - the VGS that sets vbc
     - same unit and neighbours, 11.2 µm below the centroid, because it only sets the drain headroom of MF and ML
   * - xdiode, xmirror and xcasp, two halves each
     - two rows in one n-well: diode mirror casp over casp mirror diode, one-finger dummies at the ends
     - the 1:1 copies into vbn and vbc
     - each device has one half in either row, on a diagonal or in the centre column, so all three share one centroid
   * - rppd units
     - one row at one pitch: D H1 H2 S L H3 H4 D
     - the 25 kΩ of the beta multiplier (S with the four H in parallel) and the lift unit's IB·R
     - the four shunt units and the S, L pair share one centroid

The summer's only n-well and every n-well of the bias are on vdd, so neither block needs the junctions of layout/wells.py, and signoff simulates Magic's netlist of each. ``signoff run signoff/summer.toml`` and ``signoff run signoff/bias.toml`` find no DRC error in the kit's deck and an LVS match (summer 33 devices and 19 nets with its 8 ports, bias 26 devices and 14 nets after merging) and hold their rows at the four corners, each with that block alone extracted and the rest from their schematics: the ICF margin with the drawn summer is 67.2° at tt, 72.0° at slow_cold, 62.4° at fast_hot and 60.8° at sf_hot, 0.23 to 0.29° below the schematic summer (``signoff sim signoff/summer.toml loop --schematic``), and the output after the supply ramp with the drawn bias is 0.4001 V at every corner (0.40012 to 0.40014 V). ``make rules`` reads a worst tie distance of 11.7 µm in the summer (the switch columns, with their upright ties) and 14.35 µm in the bias, and no short wide-line space in either.

Extraction renumbers the devices, so the startup bench's probe of the start-up device (xkick) no longer names it in an extracted bias. benches/startup.py finds that device in the netlist that signoff supplies by its terminals (the one sg13_lv_nmos with its gate on nstart and its drain or source on vbp, since extraction may swap them), points the deck's probe at it and runs benches/startup.sp or benches/startup_ramp.sp as they stand, with any block that the netlist lacks taken from its schematic. On the schematic it gives the plain deck's figures to the last digit (tt), and on the extracted bias it finds X58.

Top level
---------

layout/bulsia.py places the three drawn blocks and wires them in one top cell, build/gds/bulsia.gds (165.4 by 350.7 µm, 58,008 µm²). The core sits on top, the summer below it with its sa trunk under the core's sa trunk, and the bias below the core's right half. A channel 20 µm high between them holds one Metal4 track a net (vss, en, vbn, vbc, vbp, sb, sa, out, vref, inn, inp, vdd), 0.4 µm wide at a 1.2 µm pitch and 2 µm wide for the supplies. Each block port is joined to its track by one Metal5 leg (0.3 µm, 1 µm and two vias for the supplies) dropped on the port's Metal4 trunk through Via4, in a column that no other leg and no Metal5 of a block comes near. The shortest trunks take their columns first. sa and sb reach the core's copy cascodes on adjacent tracks and neighbouring columns, and vbp, vbn and vbc run on adjacent tracks. The seven ports (vdd vss en inp inn vref out) run out to the left edge on their tracks, with a Metal4 pin and label at the end. The nets inside a block are labelled again in the top cell with their flat schematic names (xcore_xin_vap), so the extracted netlist of the whole amplifier keeps them and layout/wells.py, which reads the top cell's labels alone as signoff does, adds each driver well's junction there too. No net is routed twice: a block port's own label stays in its block, where it names nothing at the level above.

``signoff run signoff/bulsia_drawn.toml`` finds no DRC error in the kit's deck on the whole amplifier, an LVS match against cells/bulsia.spice, and holds the function row on the whole extracted amplifier, top-level wiring included, at every corner (10.007 V/V at tt, 10.002 V/V at fast_hot). ``make rules`` reads 18.1 µm as the worst tie distance of the whole (in the core) and no short wide-line space. Antenna and density rules are not run, and extraction is capacitance only.

.. list-table:: wiring capacitance of the nets between the blocks (Magic, total, with its part to vdd and vss), before and after the drawing
   :header-rows: 1

   * - net
     - estimate before (core extracted, summer and bias schematic)
     - three blocks extracted (signoff/bulsia.toml)
     - whole amplifier extracted (signoff/bulsia_drawn.toml)
   * - sa
     - 26.4 fF
     - 41.9 fF
     - 60.7 fF (32.9 fF)
   * - sb
     - 26.3 fF
     - 35.0 fF
     - 49.1 fF (25.6 fF)
   * - comp
     - none
     - 8.2 fF
     - 8.2 fF (5.0 fF)
   * - out
     - 30.6 fF
     - 33.9 fF
     - 58.5 fF (30.7 fF)
   * - vbp
     - 431.7 fF
     - 531.4 fF
     - 560.5 fF (465.4 fF)
   * - vbn
     - 83.1 fF
     - 194.8 fF
     - 224.3 fF (136.6 fF)
   * - vbc
     - 44.3 fF
     - 48.3 fF
     - 73.7 fF (30.3 fF)

The first column is the core's extracted wiring plus the schematics' estimates, the second the sum of the three block extractions, and the third the extraction of the top cell (build/extracted/bulsia.spice). sb and out stay far below the 2 pF load and the 1.5 pF of Cc, and the bias lines carry DC. The figures that the drawing moved are in the table below, from ``signoff run signoff/bulsia.toml`` before (gm_core extracted, summer and bias from their schematics with the estimates) and after (all three extracted). Nothing else moved by more than its last digit.

.. list-table:: figures moved by drawing summer and bias
   :header-rows: 1

   * - figure
     - before
     - after
   * - ICF margin, tt / fast_hot / sf_hot
     - 66.6° / 62.4° / 61.6°
     - 66.8° / 62.6° / 61.8°
   * - bandwidth, tt / slow_cold
     - 2.93 / 2.36 MHz
     - 2.92 / 2.35 MHz
   * - offset sigma, tt, 30 samples
     - 1.84 mV
     - 1.70 mV
   * - CMRR, mean − 3σ of 30 samples, slow_cold
     - 57.8 dB
     - 48.2 dB

The offset and CMRR figures moved because the samples changed, not the circuit. A mismatch sample draws one value for each device of the netlist in its order, and the extracted summer and bias hold their devices finger by finger and in another order, so the same seeds give another set of parts. The nominal shift from vicm 0.3 to 0.45 V is −38.1 µV at out with every block extracted or from its schematic alike (``signoff sim signoff/bulsia.toml cmrr --corner slow_cold --samples 0``). See CMRR over the drawn blocks below.

CMRR over the drawn blocks
--------------------------

With the three blocks extracted the cmrr row reads 48.2 dB at mean − 3σ of its 30 samples at slow_cold, against 50 dB, and it stands in signoff/pending. Over those samples the shift from vicm 0.3 to 0.45 V has a mean of −55.6 µV and a sigma of 74.9 µV at out, and the per-sample CMRR a mean of 92.0 dB and a sigma of 14.6 dB. One sample has almost no shift (0.06 µV, 147 dB), and that one value takes the dB sigma from about 10 dB to 14.6 dB (without it mean − 3σ would read 59.0 dB). ``make cmrr_200`` on the same configuration gives 60.7 dB over 200 samples, with a shift sigma of 71.3 µV, whose first 30 are the samples of the row. For a Gaussian shift of that mean and sigma, mean − 3σ over 30 samples falls below 50 dB in about 2.6 % of draws, so the row fails on an unlucky set of parts at a spread that meets the plan's 100 µV line at out. The circuit must still bring the spread down for the row to hold on every draw: below 50 dB happens in 1.3 % of draws at 50 µV and 0.3 % at 30 µV.

After the noise resize (Input noise: R from 10 to 4 kΩ, the drivers at 1.5 IB, MF and ML at 45 by 6.6 µm) the row reads 70.5 dB at mean − 3σ of its 30 samples at slow_cold (``signoff run signoff/bulsia.toml``, three blocks extracted). Over those samples the shift has a mean of −0.8 µV and a sigma of 41.8 µV at out, and the per-sample CMRR a mean of 94.3 dB and a sigma of 7.9 dB. The copy currents reach the input through R/2, so the lower R takes their part of the shift down with it; the split below was made before the resize and was not run again. The row has left the pending list.

The split below switches off the mismatch of every device outside one group (``mm_ok=0``, which the kit's sg13_lv MOS and, in its mismatch sections, rppd both take) in copies of the schematic outside the repository, and runs the cmrr bench at slow_cold (``signoff sim signoff/bulsia.toml cmrr --corner slow_cold --samples 30 --schematic``, and 200 samples likewise). The shift is linear in the mismatch: from the drawn parameters of each device in the 200 samples of the whole run, a linear model rebuilds every sample's shift within 1.4 µV.

.. list-table:: shift sigma at out by device group, slow_cold, schematic, one group's mismatch on at a time
   :header-rows: 1

   * - group
     - 30 samples
     - 200 samples
     - share of the variance (200 samples, same draws)
   * - every device
     - 88.8 µV (61.5 dB)
     - 88.4 µV (58.8 dB)
     -
   * - MS
     - 29.5 µV
     - 35.7 µV
     - 23.5 %
   * - ML
     - 31.9 µV
     - 38.2 µV
     - 22.8 %
   * - MF
     - 27.9 µV
     - 33.3 µV
     - 21.2 %
   * - summer mirror
     - 45.2 µV
     - 37.5 µV
     - 15.8 %
   * - MD
     - 19.5 µV
     - 23.2 µV
     - 10.2 %
   * - MSU
     - 25.7 µV
     - 21.2 µV
     - 6.6 %
   * - cascodes
     - 5.4 µV
     - 5.5 µV
     - below 0.5 %
   * - output cell, cell resistors, divider, summer output stage, bias
     - 0.7 µV or less each
     - 0.7 µV or less each
     - below 0.2 %

Every contribution comes from the input cell and the summer mirror, because the output cell's inputs (fb and vref) do not move with the common mode. Two paths carry it (nominal devices, input cell, vicm 0.3 to 0.45 V). In the first (MF, ML, the mirror, MSU and the cascodes, about two thirds of the variance) va rises from 0.727 to 0.877 V, each MSU loses 0.15 V of VSD at a gds of 0.29 µS, and each half's copy current falls by 120 nA (0.80 µS a half against the plan's 0.27 µS, 92 % of it MSU output conductance). The mirror cancels the 120 nA that lands on both sa and sb, except for the mismatch of the copy pairs, the mirror and the MSU conductances, each at a gm/Id of about 21.6, so that 1 mV of threshold mismatch leaves 1.1 to 1.5 % of the 120 nA. In the second (MS and MD, about a third) MF's drain rises 6.1 mV through its cascode, whose gain is about 23, so the input cell's gain is 0.26 % higher at 0.45 V, and each part's offset becomes a shift of 0.26 % of itself. MD adds its own length spread (2 nm on 0.5 µm) through its output conductance over the 0.15 V rise of its VSD.

.. list-table:: attempts on the cmrr row (copies of the schematic outside the repository, slow_cold, MSU resized in both cells)
   :header-rows: 1

   * - attempt
     - change
     - shift sigma, 30 / 200 samples
     - row, 30 / 200 samples
     - cost
   * - none
     - MSU 80 by 4 µm, ng = 8
     - 88.8 / 88.4 µV
     - 61.5 / 58.8 dB
     -
   * - 1
     - MSU 113.2 by 5.66 µm (twice the area, the same W/L and current)
     - 76.7 / 76.3 µV
     - 52.7 / 58.2 dB
     - ICF margin −0.06° at fast_hot, no headroom lost
   * - 2
     - MSU 160 by 8 µm (four times the area); the bias's P units kept at l = 4 µm, so the MSU current fell 6.4 %
     - 67.9 / 67.3 µV
     - 68.3 / 64.5 dB
     - ICF margin −0.7° at fast_hot and sf_hot, follower margins −0.7°, driver VSD +8 mV

Attempt 1 cut the spread by 14 % only, and a new sample near zero shift (131 dB) took its 30-sample row to 52.7 dB, lower than before. Attempt 2 cut the spread by a quarter, but not at the current of the design, because the P units of the bias were not resized with it. Neither was taken into the design. MS and MD do not move with MSU, so the row needs both levers at once: less common-mode current change (MSU at a longer L with the bias's P units matched to it) and more gain in the MF cascode, to hold MF's drain against va. Each changes the core's drawing and the bias.

Corners and mismatch
--------------------

The runs below are make targets outside CI, except where a row is named. Each ran on the extracted gm_core (with its well junctions) and summer and bias from their schematics, before those two were drawn, nominal devices unless samples are named, except the 200-sample CMRR run, which was made again with the three blocks extracted. The crossing and supply-ramp runs were not repeated on the drawn summer and bias.

CMRR over 200 samples
   ``make cmrr_200`` runs the cmrr bench at slow_cold with 200 mismatch samples. The per-sample CMRR has a sigma of 9.3 dB, and mean − 3σ is 62.5 dB against the 50 dB row. The output shift from vicm 0.3 to 0.45 V has a sigma of 71 µV, 7.1 µV at the input, which meets the 10 µV budget of the plan (13.2 µV with the first sizes). The same run gives a gain sigma of 0.061 V/V (0.61 %) at vicm 0.3 V from the bench's ±15 mV sweep, against 1.6 % with the first sizes. With the three blocks extracted (``make cmrr_200``, after the summer and the bias were drawn) mean − 3σ is 60.7 dB, with a dB sigma of 10.1 dB and a shift sigma of 71.3 µV at out, and the gain sigma 0.061 V/V. After the noise resize and with the release switches drawn (``make cmrr_200``, three blocks extracted) mean − 3σ is 70.3 dB, with a dB sigma of 8.7 dB and a shift sigma of 39.4 µV at out (3.9 µV at the input), and the gain sigma is 0.067 V/V (0.67 %).

Crossings
   ``make crossings`` runs the short benches of every block at the crossings that the specification's ranges allow, with the skewed process corners at 1.14 V, hot with bcs passives and cold with wcs passives. sf at 85 C with bcs passives is a corner of every row (sf_hot), so it is not repeated here. The gain row takes its 30 samples at each crossing, and the headroom bench was run at the same crossings by ``signoff sim benches/crossings.toml headroom``. No block stopped working and every row held, so no crossing became a row of its own:

   .. list-table::
      :header-rows: 1

      * - figure (row)
        - ss, −40 C, 1.14 V, bcs
        - ff, 85 C, 1.14 V, bcs
        - tt, bcs
        - tt, wcs
        - sf, −40 C, 1.14 V, wcs
        - fs, 85 C, 1.14 V, bcs
        - fs, −40 C, 1.14 V, wcs
      * - function gain (9.5 to 10.5 V/V)
        - 9.971
        - 9.940
        - 9.961
        - 9.963
        - 9.968
        - 9.951
        - 9.972
      * - gain error, mean ± 3σ of 30 samples, vicm 0.3 V (±2.5 %)
        - −1.67, +1.04
        - −1.60, +0.33
        - −1.47, +0.63
        - −1.54, +0.73
        - −1.83, +1.12
        - −1.48, +0.42
        - −1.82, +1.20
      * - gain error, as above, vicm 0.45 V
        - −1.31, +1.41
        - −1.08, +0.86
        - −1.11, +1.01
        - −1.28, +0.99
        - −1.57, +1.40
        - −1.04, +0.87
        - −1.64, +1.40
      * - bandwidth (≥ 1 MHz)
        - 3.85 MHz
        - 3.62 MHz
        - 3.75 MHz
        - 2.29 MHz
        - 2.34 MHz
        - 3.64 MHz
        - 2.35 MHz
      * - ICF phase margin (≥ 50°)
        - 61.2°
        - 61.7°
        - 61.7°
        - 70.7°
        - 70.8°
        - 60.8°
        - 70.5°
      * - input and output follower margins (≥ 50°)
        - 77.4°, 76.1°
        - 78.3°, 77.1°
        - 77.8°, 76.5°
        - 77.8°, 76.5°
        - 77.3°, 75.9°
        - 78.3°, 77.1°
        - 77.4°, 76.1°
      * - least driver VSD, both common modes (≥ 0.2 V)
        - 0.370 V
        - 0.298 V
        - 0.339 V
        - 0.345 V
        - 0.322 V
        - 0.354 V
        - 0.403 V
      * - out after the supply ramp (0.35 to 0.45 V)
        - 0.40005 V
        - 0.40024 V
        - 0.40014 V
        - 0.40006 V
        - 0.40003 V
        - 0.40017 V
        - 0.39993 V
      * - out with en low (0.295 to 0.305 V)
        - 0.29999 V
        - 0.30013 V
        - 0.30000 V
        - 0.30000 V
        - 0.30000 V
        - 0.29974 V
        - 0.30000 V
      * - THD (≤ −50 dB)
        - −88.2 dB
        - −65.5 dB
        - −81.1 dB
        - −80.6 dB
        - −84.2 dB
        - −66.9 dB
        - −81.9 dB
      * - supply current (row at tt only)
        - 103.3 µA
        - 175.8 µA
        - 141.9 µA
        - 110.2 µA
        - 82.8 µA
        - 171.5 µA
        - 81.5 µA

Supply ramps
   ``make startup_ramps`` runs benches/startup_ramp.sp, the startup bench's checks after supply ramps of 1 µs, 100 µs, 1 ms and 10 ms, with vref from 10 Ω and from 100 Ω, at the four corners and the seven crossings (88 cases; sf_hot was run on its own with ``signoff sim benches/crossings.toml startup_ramp --corner sf_hot`` before the target listed it). Its rows stand in benches/crossings.toml. A run that stops short prints ``completed = 0`` and exits with an error, so it is never read as a pass. Every case completed and held: out reads 0.39989 to 0.40036 V 100 µs after the ramp, Iref equals its settled value, the start-up branch carries at most 1.5 nA (fast_hot), and out rests at 0.29974 to 0.30052 V with en low and returns to 0.4 V once en is high again.

   At ss, −40 C the start-up branch releases near 0.6 V of supply, while vbn is still about 0.05 V, and the beta multiplier then comes up by its own regeneration in about 2 µs. A transient whose step may grow to several µs on a slow ramp cannot follow that event and stops with 'timestep too small' (see the design failures), so the bench holds its step to 200 ns over the whole run.

Supply current and the powered-down output
   .. list-table:: supply bench (``signoff sim signoff/bulsia.toml supply --corner tt,slow_cold,fast_hot,sf_hot``) and startup bench (``signoff run signoff/bulsia.toml``), three blocks extracted
      :header-rows: 1

      * - corner
        - supply current, enabled
        - supply current, en low
        - out, en low
      * - tt
        - 145.4 µA
        - 68 nA
        - 0.30000 V
      * - slow_cold
        - 94.0 µA
        - 5.1 nA
        - 0.30000 V
      * - fast_hot
        - 212.8 µA
        - 743 nA
        - 0.30001 V
      * - sf_hot
        - 204.5 µA
        - 195 nA
        - 0.30001 V

   The bias is constant-gm, so the supply current follows IB, and the specification limits it at tt alone. With en low the current is leakage, most of it through the four ML cascode branches of the ssf cells (vbc at vss), fed from the summer's sb pull-up and the sa mirror. The copies, now 198 µm² each, leak more than the first ones (150 nA at fast_hot before the resize), and no row limits it.

Gain spread with common mode
   With the first sizes the gain error at fast_hot moved from −0.58 % at vicm 0.3 V to +0.79 % at 0.45 V, because the short driver sat at 0.19 to 0.23 V of VSD, where its output conductance is 0.8 to 1.2 % of its gm. The halved driver width and the lower VGS of the wider MF give it 0.30 V or more at fast_hot, and the spread there is now −0.60 to −0.10 % (``signoff run signoff/gm_core.toml``, gain_error_drawn). At sf_hot, where the output cell's driver kept 0.146 V, it is −0.57 to +0.12 % against −0.53 to +2.04 % before. With the present sizes (drivers 180 by 1.5 µm at 1.5 IB, R 4 kΩ) the drawn core's nominal gain error reads +0.02 to +0.18 % at fast_hot and +0.04 to +0.38 % at sf_hot from vicm 0.3 to 0.45 V (``signoff run signoff/gm_core.toml`` in CI).

Input noise
-----------

The input noise is mostly white. Before the resize below it read 65.5 µVrms at tt and 69.7 µVrms at sf_hot against the 40 µVrms of the stretch row, 58.4 µVrms of it between 10 kHz and 1 MHz. ``make noise_split`` runs benches/noise_split.sp on the schematic at the four corners: one .noise per band (10 Hz to 10 kHz, 10 kHz to 1 MHz) with a summary a band, whose per-device integrals benches/noise_groups.py adds in squares by group (the schematic's instance names give the groups, which is why the split runs on the schematic; its totals equal the noise bench's on the extracted blocks to 0.1 µVrms).

.. list-table:: input-referred noise by group, µVrms, below and above 10 kHz (``make noise_split``, schematic; before: the landed circuit with R = 10 kΩ, after: the present one)
   :header-rows: 1

   * - group
     - before, tt
     - before, sf_hot
     - after, tt
     - after, sf_hot
   * - MD, four drivers
     - 21.7 / 26.8
     - 23.9 / 28.6
     - 7.6 / 18.3
     - 8.3 / 19.2
   * - MS, four N sinks
     - 12.3 / 25.9
     - 13.2 / 26.5
     - 8.3 / 17.6
     - 8.9 / 17.9
   * - MSU, P sources
     - 6.9 / 24.6
     - 7.7 / 26.1
     - 3.1 / 11.0
     - 3.4 / 11.7
   * - summer mirror
     - 13.1 / 21.1
     - 14.8 / 22.9
     - 5.5 / 8.8
     - 6.2 / 9.6
   * - R of both cells
     - 1.8 / 18.2
     - 1.9 / 19.0
     - 1.2 / 11.5
     - 1.2 / 12.0
   * - divider
     - 1.7 / 17.2
     - 1.8 / 17.9
     - 1.0 / 9.9
     - 1.0 / 10.3
   * - ML
     - 4.0 / 13.4
     - 4.4 / 14.0
     - 1.6 / 6.0
     - 1.8 / 6.3
   * - MF
     - 3.8 / 12.6
     - 4.1 / 13.0
     - 1.4 / 5.3
     - 1.6 / 5.5
   * - total
     - 29.7 / 58.4
     - 32.7 / 61.5
     - 13.2 / 33.8
     - 14.3 / 35.2
   * - total, 10 Hz to 1 MHz
     - 65.5
     - 69.7
     - 36.3
     - 38.0

Each current source, the copies and the mirror reach the input as their noise current times R/2, so they fall with R. MS and MD do not: an MS noise current moves the driver's current, and with it va, by i/gm_MD whatever R is, and the driver's own noise stands at the input. Their white parts fall only with more driver current, which is what the third change below bought. The resistors' part is set by 2R + R1‖R2.

.. list-table:: attempts on the noise row, in order, each on top of the one before (``make noise_split`` on the schematic; other rows by their benches on the schematic at the four corners where named)
   :header-rows: 1

   * - attempt
     - change and reason
     - tt / sf_hot, µVrms
     - rows that moved
   * - 1
     - R as four units in parallel (5 kΩ), divider three units in series against three in parallel (R1‖R2 = 6 kΩ), Cc 3 pF to hold the crossover, MD 120/1 µm (four times the gate area, for its 1/f noise)
     - 42.0 / 44.1
     - noise only was run
   * - 2
     - R as five units (4 kΩ), Cc 3.75 pF: every R-scaled group falls by a further 20 %
     - 39.0 / 40.9
     - noise only was run
   * - 3
     - MS as three N half units (1.5 IB through each driver) and a P half unit added to each MSU, so that MF keeps IB: the white noise of MD and MS falls with the root of the driver current
     - 37.9 / 39.9
     - supply current at tt 140 µA (was 124); driver VSD at sf_hot 0.265 V
   * - 4
     - the summer mirror cascoded for the loop gain (section below) and Cc back to 3 pF, because the bandwidth at slow_cold fell to 1.72 MHz at 3.75 pF
     - 37.8 / 39.8
     - bandwidth 2.55 MHz at slow_cold, ICF margin 68.4° at sf_hot, T0 at rest 58.7 to 65.0 dB
   * - 5
     - MD 180/1.5 µm (2.25 times attempt 1's gate area, the same W/L): its 1/f part halves again while its induced gate noise grows less
     - 36.2 / 38.0
     - ICF margin 66.1° at sf_hot, follower margins 65.1° at slow_cold, bandwidth 2.79 MHz, THD −73.5 dB at sf_hot, driver VSD 0.261 V at sf_hot
   * - 6
     - MF and ML 45/6.6 µm, for the gain spread (section below); noise unchanged
     - 36.3 / 38.0
     - gain error mean ± 3σ −1.75 to +1.64 % (was −2.19 to +2.35 % after attempt 5), ICF margin 61.4° at sf_hot, follower margins 67.0°

With the three blocks extracted the noise bench reads 36.3 µVrms at tt, 33.2 at slow_cold, 38.0 at fast_hot and 38.0 at sf_hot (``signoff run signoff/bulsia.toml``), so the stretch row is met at every corner with 2.0 µVrms to spare, and it has left the pending list. The gain error over the same run is −2.02 to +2.24 % at mean ± 3σ (slow_cold, sigma 0.70 %). Attempt 6 read −1.75 to +1.64 % on the schematic. The release switches of the summer (Enable edges) add devices to the netlist, so the same seeds now draw other samples, and the schematic at the present sizes reads −2.13 to +2.21 % over its 30 samples (``signoff sim signoff/bulsia.toml gain --corner slow_cold --samples 30 --at vicm=0.3 --schematic``), as the extracted blocks do; with 30 samples a sigma is known to about 13 %. The row keeps 0.26 % of margin. Over 200 samples at slow_cold the gain sigma is 0.67 % (``make cmrr_200``, the cmrr bench's end-point gain, three blocks extracted), so the 30-sample figure is not an unlucky draw: the copies at 45 by 6.6 µm hold the row with about 0.3 % to spare at slow_cold, less than the 0.75 % that attempt 6's draw showed.

MS at L = 8 µm (twice the area at the same current) read 35.4 / 37.5 µVrms but was not taken: against the bias's 4 µm reference its current ratio moved from 2.79 to 3.50 over the corners. The induced gate noise of the drivers grows with their gate area, so attempt 5 stands near the least of 1/f and gate noise together.

Loop gain over the output range
-------------------------------

With out at 0.15 V the out sink runs near weak inversion at 0.148 V of VDS, where its output conductance is at least 6 µS whatever its size, and its series power-down switch takes 2 mV more. Before the change below the ICF loop gain at fast_hot was 34.9 dB with out at 0.15 V against 45 dB at rest, so the incremental gain near that end was about 1.8 % low. The loop gain now comes from r_sb·gm_CS: the summer mirror is a low-voltage cascode mirror (mirror gates on sa, cascode gates on vbcp), so sa stays one VSG below vdd and the ML drains keep their headroom. vbcp comes from a replica of the cascode at a quarter of its size and current, lifted off vdd by two rppd units, so the mirror's VSD is 4 µA·40 kΩ (0.12 V at slow_cold, 0.17 V at tt, 0.22 V at fast_hot), which follows IB·R like every other bias.

The loop bench opens the loop at out as before and then holds out at 0.15, 0.3 and 0.45 V with −15, 0 and +15 mV at the input, printing the return ratio at 10 Hz at each (t0_low, t0_mid, t0_high). Rows of the project's own hold it at 150 or more at rest and 100 or more at both ends at every corner.

.. list-table:: ICF loop gain at 10 Hz (loop bench of ``signoff run signoff/bulsia.toml``, three blocks extracted)
   :header-rows: 1

   * - corner
     - out 0.15 V
     - out 0.3 V
     - out 0.45 V
   * - tt
     - 948
     - 1326
     - 1535
   * - slow_cold
     - 1225
     - 1564
     - 1856
   * - fast_hot
     - 265
     - 797
     - 988
   * - sf_hot
     - 338
     - 867
     - 1025

At fast_hot the low end now has 265 (48.5 dB) against 56 (34.9 dB) before, and the gain error mean there is +0.05 % at vicm 0.3 V against −0.64 %. THD at fast_hot is −76.1 dB against −64.8 dB.

Enable edges
------------

The startup bench lets en fall 200 µs into its run and rise again 60 µs later, with vd = +10 mV held, so that out rests at 0.4 V enabled and at vref (0.3 V) disabled. It reads the lowest and highest out from 0.1 µs before each edge to the next one, and the time after each edge when out last stood more than 5 mV from the level it settles at (fall_valid_us, rise_valid_us). Two rows of the project's own hold out within 0.1 to 0.5 V through both edges at every corner (enable_edge_low, enable_edge_high).

Before the change below, out reached 1.117 V after en rose and 0.565 V after en fell at slow_cold (``signoff sim signoff/bulsia.toml startup --corner slow_cold``, three blocks extracted). When en rises the beta multiplier overshoots on its way up (vbp 0.55 V against its settled 0.65 V, vbn 0.43 V, and vbc lifted to 1.1 V by the overcurrent of xcasp through the 20 kΩ lift), so the P units of the cells pull sa and sb to about 0.05 V and the output device turns fully on. When en falls the sink is cut while the output device still conducts, and the pull-up on sb lifts sb at once; that step reaches out through Cc (3 pF against the 2 pF load) with only the 66.7 kΩ divider to bring it back.

.. list-table:: attempts on the enable edges (slow_cold unless named)
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - a weaker start-up device in the bias (0.15 by 2 µm) for less overshoot
     - the rising edge stayed above 0.5 V; its figures were not kept, and it was not taken
   * - 2
     - sb held at sa, the sink held off and out left to the divider until a slow timer edge released them together
     - highest out 0.50 to 0.65 V with 10 µm precharge switches and 1.09 V with 1 µm ones, because the switches let go over the timer's slow edge while the loop was still far from its level; not taken
   * - 3
     - the same release through three inverters, so that every switch lets go within a few ns; sb held at sa by a pair of switches and a local inverter of en
     - 0.258 to 0.463 V through both edges at the four corners (core extracted, summer and bias from their schematics); out valid 1.3 µs (fast_hot) to 3.1 µs (slow_cold) after en rises
   * - 4, taken
     - as 3, with one precharge switch from sa to sb gated by the release, a switch (xsupply) in series with the output device's source, which cuts it while held, and a clamp (xclamp) from out to vref, which takes the kick through Cc at either edge
     - see the table below

The summer now holds four things while en is low and for a few µs after it rises: the output device is cut (xsupply off), out is clamped to vref (xclamp on), sb is tied to sa (xpre on, with the weak pull-up xoff, 0.15 by 10 µm, lifting sb slowly while en is low) and the sink is off (xsinkoff off). All four are released at once when a timer runs out: en low charges a 0.9 pF gate capacitor (xtimecap) to vdd through xreset, and with en high xtimer, a 1/64 copy of an N unit on vbn, discharges it, so the release waits for the bias to stand; three inverters sharpen the edge into hold and ready. The timer draws no current once it has run out, and with en low its devices carry only leakage, which the en-low supply figure includes.

.. list-table:: out through the enable edges, three blocks extracted (startup bench of ``signoff run signoff/bulsia.toml``)
   :header-rows: 1

   * - corner
     - out, en falls (lowest / highest)
     - out, en rises (lowest / highest)
     - out valid after en falls
     - out valid after en rises
   * - tt
     - 0.300 / 0.400 V
     - 0.271 / 0.446 V
     - 0.07 µs
     - 4.8 µs
   * - slow_cold
     - 0.300 / 0.412 V
     - 0.257 / 0.437 V
     - 0.08 µs
     - 8.8 µs
   * - fast_hot
     - 0.300 / 0.400 V
     - 0.272 / 0.449 V
     - 0.07 µs
     - 3.0 µs
   * - sf_hot
     - 0.300 / 0.400 V
     - 0.264 / 0.455 V
     - 0.09 µs
     - 3.7 µs

On the schematic (a deck with the startup bench's edges, run outside the repository at the four corners) out stays within 0.256 to 0.455 V and is valid 0.07 to 0.09 µs after en falls and 3.0 (fast_hot) to 8.9 µs (slow_cold) after en rises.

The timer holds the output only after en rises with the supply up. During a supply ramp with en tied to vdd, the timer runs out once vbn stands, while vdd is still below 1.14 V, and out then leaves vref: on a 100 µs ramp it reaches 0.70 V at tt and 0.85 V at slow_cold and dips to 0.19 V at fast_hot before vdd reaches its range (``make plots``, startup bench, extracted blocks). No row covers out below the supply range, and the datasheet tells the user to hold en low until vdd stands; a supply detector in the release was not tried.

Chopped mode
------------

With chop high, CH1 chops inp and inn and CH2 chops fb and vref at the inputs of the two cells, CH3 demodulates the copy currents between each ML and its cascode, and CH4 swaps the two sides of the summer mirror below its cascodes. The offsets of both cells and of the mirror then appear at out as a square wave at fchop = clk/16 = 1 MHz, which the ripple-reduction loop (RRL) cancels at its source. With chop low every switch passes straight (p1, m1 high), the RRL is cut and the amplifier is the static one.

.. list-table::
   :header-rows: 1

   * - block
     - file
     - contents
   * - chopper
     - cells/chopper.spice
     - four NMOS switches, w = 2 µm, l = 0.13 µm, placed at CH1, CH2 and CH3
   * - CH3 partner
     - cells/ssf.spice
     - an always-on copy of the CH3 switch between each MF and its cascode, so that MF loses the VDS that ML loses and the copy ratio holds
   * - CH2 vref input
     - cells/gm_core.spice
     - three rppd units in parallel (6.7 kΩ) between vref and CH2, near R1 ∥ R2 of the divider at fb
   * - CH4
     - cells/summer.spice
     - four PMOS switches, w = 2 µm, l = 0.13 µm, on m1n and m2n, between the mirror drains and the cascode sources
   * - RRL
     - cells/rrl.spice
     - MIM-coupled sense of out against vref into PMOS cascode sources, a demodulator of PMOS switches on m1n and m2n, an NMOS mirror chopped below its cascodes, a 1.35 pF integrator and a PMOS pair with a 2 µA tail that sources the correction into the input cell's ML drains; a timer holds the integrator at zero for about 1.3 µs after run rises
   * - clkmon
     - cells/clkmon.spice
     - two capacitors, one reset while clk is high and one while it is low, each bled by 50 nA from vbn; alive falls once clk stops in either state, about 2 µs later at tt, sooner at fast_hot and sf_hot and later at slow_cold, and while en is low
   * - chopclk
     - rtl/chopclk.sv, cells/chopclk.spice
     - synchroniser for chop's rising edge, ripple divider by 16, break-before-make p1/p2 and make-before-break m1/m2 from cross-coupled gates with delay cells; the gate netlist is written by ``make logic`` (Yosys)

The first switches (ideal phases, w = 2 µm at CH1 and CH2, w = 8 µm at CH4, no resistor at CH2's vref input) left 1.64 mVpp of edge glitches at out with no offset (``signoff sim`` of a scratch bench with ideal phases, tt, schematic). The glitch of the output cell grew in proportion to the width of CH2 (0.40, 0.81, 1.65 and 3.40 mVpp at 0.5, 1, 2 and 4 µm) and hardly with CH3's, so it was CH2's charge, which fb (6 kΩ) and vref (100 Ω) took back at different rates. A resistor near the divider's impedance at the vref input cut it to 0.45 mVpp (0.52 at 3 kΩ, 0.66 at 9 kΩ). CH4's glitch also grew with its width (0.13, 0.31, 0.63 and 1.09 mVpp at 1, 2, 4 and 8 µm), because its charge reaches sb through the cascode. At 2 µm it costs 21 mV of mirror VSD at tt (104 mV left at slow_cold). With both changes the ideal-phase bench read 0.58 mVpp at tt, 0.43 at slow_cold and 0.83 at fast_hot.

In the static mode the nominal figures barely moved: offset 7.1 µV and gain 9.9912 V/V at tt and vicm 0.3 V, against 5.6 µV and 9.9919 before the switches (``signoff sim`` of the offset bench, schematic, all four corners within 5 µV and 0.03 %). The stretch noise row reads 38.3 µVrms at tt (36.3 before), 40.1 at fast_hot and 40.4 at sf_hot, from the input switches and the 6.7 kΩ at CH2's vref input.

Chopped figures
~~~~~~~~~~~~~~~

The chopped benches run the whole amplifier with chopclk's gate netlist on the kit's standard-cell SPICE, clk at 16 MHz through 1 kΩ with 2 ns edges, and chop rising at 0.2 µs from the static mode. They come from ``make chopped`` (``signoff sim benches/chopped.toml``), at tt, nominal devices, schematics of gm_core, summer, rrl and clkmon and the extracted bias. One run of 24 µs took about 50 minutes of one core.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - chop_function, vicm 0.3 V
     - 10.078 V/V
     - 9.5 to 10.5
   * - chop_gain_error, vicm 0.3 V
     - +0.78 %
     - ±1.5 %
   * - chop_offset, nominal, vicm 0.3 V
     - 8.0 µV
     - ±60 µV (mean ± 3σ of 10 samples, not run)
   * - chop_ripple, nominal, vicm 0.3 V
     - 2.91 mVpp
     - ≤ 1 mV
   * - chop_supply, vicm 0.3 V
     - 148.2 µA
     - ≤ 150 µA

The +0.78 % agrees with the plan's 4·fchop·(τ_out − τ_in) term. The run at vicm 0.45 V stopped at 3.9 µs with a timestep too small. Out's one-period mean is within 50 µV (input-referred) of its final value 1 µs after chop rises, and the ripple falls from 5.5 mVpp in the first 2 µs to 2.9 mVpp by about 10 µs, where it stays. With full-scale input the ripple is 17 to 23 mVpp, so the glitches grow with the signal. The RRL on its own, in a stand-in with the amplifier as a behavioural plant (−25 mV at out per µA of correction, 3 MHz), gives 45.0 to 46.8 dB of suppression at ±1.5 µA of offset current at tt, a ±1.97 µA range, 0.13 mVpp of ripple of its own and 2.45 µA of supply. At fast_hot it gives 42 to 44 dB, and at slow_cold its range is ±1.25 µA.

The ripple row stays unmet after three attempts: the CH2 vref resistor (1.64 to 0.45 mVpp for the output cell), CH4 at 2 µm (0.58 to 0.83 mVpp over three corners with ideal phases), and the whole amplifier with the real logic and the RRL (2.91 mVpp). The rise from 0.58 to 2.91 mVpp between ideal and real phases was not taken apart.

Simulation with the gate netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With chopclk's gate netlist in the amplifier, ngspice stopped many transients with a timestep too small at clock edges and at the release after en rises, and could not find some operating points. Each was tried on the bench concerned (``signoff sim`` of scratch copies).

.. list-table::
   :header-rows: 1

   * - case
     - what was tried
     - result
   * - chopped transient
     - gmin 1e-15, 1e-14; trap; gear with maxord 2; cshunt 1e-16; rshunt 1e12; reltol 1e-3; klu
     - every one stopped within 4 µs
   * - chopped transient
     - gear, gmin 1e-15, trtol 1
     - runs, at about 130 s of one core per µs; one of three runs stopped at 3.9 µs
   * - static benches (function, supply at slow_cold; startup at the release of en; the model bench's powered-down point at slow_cold)
     - klu with rshunt 1e12, trtol 1 in the startup decks, and gmin 1e-15 in the model bench
     - these benches run at the four corners
   * - noise at slow_cold
     - rshunt 1e12; gmin 1e-15; klu, which ngspice refuses for .noise
     - no operating point; the stretch row stands on the pending list
   * - cmrr sweep at reltol 1e-6
     - rshunt 1e12; op first; itl and stepping counts; klu; vntol 1e-9 and 1e-8; gmin 1e-11; abstol 1 nA; en from an ideal source; chopclk's en tied to vdd
     - klu with vntol 1e-9 solves tt, fast_hot and sf_hot (108.2, 104.3 and 102.4 dB, nominal, tolerance change under 0.003 dB); slow_cold, the row's corner, finds no operating point

In a bench of one nor2b and two flip-flops of the kit (clk through 1 kΩ, 2 ns edges, trap, reltol 1e-4) the transient stopped at 104.6 ns, and passed with 0.5 ns edges, with a buffer before the gate, with gear or with trtol 1. The cmrr row at slow_cold stands on the pending list with these attempts.

Design failures
---------------

Figures before a fix come from ``signoff sim signoff/bulsia.toml BENCH --corner CORNER`` on the schematic of that time, or, for a single block, from that block's own test decks run with ideal bias sources outside the repository. Figures after a fix come from the same command on the present schematic.

Gain error at high common mode
   The first amplifier read −3.02 % of gain error at vicm 0.45 V, tt (−1.27 % at 0.3 V). MF's drain is va, which follows the input common mode, while ML's drain sits on the summer's mirror node. With an NMOS output conductance of 0.22 to 0.27 per volt at 8 µA, the ML/MF ratio moved by 1.3 to 2.1 %. Longer MF and ML did not help enough (0.16 per volt at L = 10 µm). Fixed by cascoding MF and ML from vbc, which holds both drains at one N-unit VGS plus IB·R (one rppd unit under the bottom diode of the vbc stack): −0.37 % and +0.10 % at tt.

Low DC loop gain
   The ICF loop had 37.7 dB of DC gain, against the 46 dB (200) of the plan, because the ML drains loaded sa and sb. The cascodes of the fix above raised it to 47.7 dB.

Output at the rail when disabled
   With en low, out rose to 1.198 V instead of resting at vref. The x nodes float once MSU and MS are off, leakage turns on ML, and sb drifts low enough to turn on the output device. Fixed by pulling vbc to vss in the bias (every ML branch is cut) and by a minimum PMOS in the summer that pulls sb to vdd while en is low. That pull-up is now a weak 0.15 by 10 µm device, and sb is also tied to sa while held (Enable edges). Out now rests at 0.299 V and the amplifier draws 27 nA.

CMRR from MF output conductance
   Before the cascodes the cmrr row read 45.8 dB (mean − 3σ of 30 samples at slow_cold). gSU + goF was 3.4 µS against the 0.27 µS of the plan, most of it MF. With MF cascoded the row reads 55.6 dB, and the input-referred shift sigma is 15 µV against a 10 µV budget. MSU (two P units, 0.5 to 1.5 µS) is now the larger part.

Follower loop instability with the first driver
   MD at w = 160 µm, l = 1 µm gave 36° in the in-phase mode at 47 MHz. MD's bulk is tied to va, so its whole gate capacitance (0.59 pF) sits on va. Fixed with MD at w = 120 µm, l = 0.5 µm (0.19 pF and a lower VSG) and MF and ML at w = 6 µm, l = 2.7 µm. The in-phase crossover and the antiphase one pull against each other, because R/2 shunts va in antiphase only.

Short MF raised the common-mode sensitivity
   MF at w = 8 µm, l = 2 µm raised Gm but took the change of Gm from vicm 0.3 to 0.45 V to −3.1 %, through its higher output conductance. Back to l = 2.7 µm.

Summer loop gain at l = 1 µm
   The first summer (mirror and output device at l = 1 µm) left the DC loop gain at 207 at fast_hot and 89 at out = 0.15 V. Raised with l = 1.5 µm. l = 2 µm was not taken, because its output pole fell to 4.1 times the crossover.

Output sink at 0.15 V, fast_hot
   The NMOS sink (two N units) needs 0.173 V at fast_hot and is 23 mV into triode at out = 0.15 V. A first estimate put the loop gain at that end at 115; measured with the loop opened at out and out held at 0.15 V it was 56 (34.9 dB) at fast_hot, 35.2 dB at ff, 85 C, 1.14 V and 36.9 dB at fs, 85 C, 1.14 V, against 45 dB at rest. A wider N unit reaches only 0.146 V, and the series switch must stay (RV-4). Fixed by cascoding the summer mirror (Loop gain over the output range, above), which raises r_sb.

Bias current set by the mirror width
   With a mirror ratio of 3 (16 kΩ) IB moved 7 % for a 5 % width change, and the N-unit load ran 5 % high because the mirror PMOS sits at 0.9 V of VSD against 0.42 V on the diode. Fixed with a ratio of 8, 25 kΩ, and the mirror narrowed to 39 µm.

Bias leakage when disabled
   The eight ratio devices saw the whole supply once vbp was pulled up, and the bias drew 348 nA at fast_hot with en low. An NMOS foot switch under the resistor (about 160 Ω, 0.6 % of R) brought it to 20 nA. The start-up device leaked 11 nA at l = 0.5 µm and 1.5 nA at l = 0.13 µm, which is kept.

Probe in the closed amplifier loop
   The first run of the ssf bench read the output cell's antiphase loop with the amplifier loop closed. That loop then cancels the differential mode at low frequency, and the return ratio started near zero with a phase of 157°. The bench now opens the amplifier loop above 1 kHz.

Common-mode sweep falling back to a transient operating point
   Three of 30 samples of the cmrr bench reached their operating point only through ngspice's transient fallback, at reltol 1e-6 and 1e-7. The bench made three sweeps, each solving from scratch, and the third was tightened past what the models converge at. The bench now makes one nested sweep of common mode and difference for each tolerance (1e-6, then 3e-7), so that only the first point of each solves from scratch. No sample falls back, and the figure moves by at most 0.014 dB between the two tolerances.

Output below vref when disabled
   With en low at fast_hot, out rested at 0.277 V, 23 mV below vref (``signoff sim signoff/bulsia.toml startup --corner fast_hot``, schematic). With vbn at vss, the two sink N units still leaked 66 nA each at ff, 85 C, and the divider carried that current from vref. Fixed with an NMOS switch (w = 8 µm, l = 0.13 µm, gate en, now the release signal ready of Enable edges) under the sink sources. With en low the stack leaks 2.6 nA a device and out rests within 0.13 mV of vref at every corner and crossing. With en high the switch drops 2 mV at 23 µA, and the gain error at fast_hot stays at −0.58 % and +0.79 %.

Bias start on a slow supply ramp
   A 10 ms supply ramp at slow_cold stopped ngspice at 5.63 ms with 'timestep too small' once the step could grow to several µs (``signoff sim benches/crossings.toml startup_ramp --corner slow_cold --at ramp=10m --at maxstep=5u --schematic``). At ss, −40 C the start-up holds vbp near 0.35 V, which leaves the P devices too little VSG, and lets go near 0.6 V of supply while vbn is still 0.05 V. The beta multiplier then comes up by its own regeneration, and its last rise (vbn from 0.15 to 0.33 V) takes about 2 µs at 0.643 V. With step limits from 3 to 20 µs, 11 of 16 runs stopped there, with vref from 10 Ω and from 100 Ω, and trapezoidal integration stopped in 5 of 8. The node that ngspice names moves between en, vref and an ssf va node as the step changes, so neither vref nor its source resistance is the cause. Fixed in the ramp bench, which holds the step to 200 ns over the whole run. Limits from 100 ns to 2 µs completed all 32 runs at slow_cold and at the ss, −40 C, 1.14 V, bcs crossing. The start-up circuit was not changed, because the bias reaches its operating point before every measurement in all 56 cases.

First layout of the core
   The first placement stood every device in one long row. It matched LVS at once, but the kit's DRC found Metal3 and Metal4 shapes below the minimum area and P units too far from an n-well tie (LU.a). The shapes were enlarged, tie strips were added to the P-unit well, and the transistors were compacted into a stack 72 µm wide beside the resistor array, which took the wiring capacitance of each va net from about 75 fF to about 58 fF.

Model bench on a changed divider
   The first model bench took the divider to be exactly two rppd units on fb and stopped with an error on a copy with the planted divider fault, where three units touch fb (``signoff sim signoff/bulsia.toml model --corner tt`` on the patched copy). A divider slip that the bench cannot measure would never reach the model. Fixed by moving every rppd on fb to the divider's own net, at least two. On the same copy the bench then read a ratio of 0.11111 and a model gain of 8.966 V/V against 8.970 V/V from the transistors, and the tests split a flat core with a third unit on fb.

Gain spread under mismatch
   Over 30 samples the gain sigma was 1.57 % at slow_cold on the extracted core (``signoff sim signoff/bulsia.toml gain --corner slow_cold --samples 30 --at vicm=0.3``), so single parts reached −3.35 % and mean − 3σ −4.8 %, against the ±2.5 % of the untrimmed gain error. MF and ML (6 by 2.7 µm, gm/Id 15.6 at slow_cold) carried 92 % of the variance, because each cell's gm is their copy ratio. Fixed with MF and ML at 30 by 6.6 µm and the cell resistors at four times the area, and the ICF margin that this took was given back by one Rz unit (see Gain under mismatch and the next two notes). The row holds mean ± 3σ within −1.79 and +1.45 % at every corner (``signoff run signoff/bulsia.toml``).

Driver headroom at sf, 85 C
   At sf, 1.14 V, 85 C with bcs passives and vicm 0.45 V the gain error was +2.04 % and THD −56.5 dB on nominal devices, because the output cell's fb-half driver kept 0.146 V of VSD with out at 0.15 V (fast PMOS, slow NMOS, so a low VSG over a high VGS). Fixed with the driver at half its width (60 µm, a higher VSG in weak inversion) and the wider MF (a lower VGS): the least driver VSD at sf_hot is 0.271 V, and the gain error there −0.57 and +0.12 %. The P-unit VSD at slow_cold and vicm 0.45 V fell from 0.275 to 0.256 V in exchange. A row of the project's own (driver_headroom) now holds every driver at 0.2 V.

ICF margin lost to the slower follower
   With the larger copies the gate capacitance on x moved the follower's antiphase crossover from about 22 to 4 MHz at fast_hot. The output cell's follower is inside the ICF loop, and its margin fell from 71.7° to 52.6° at fast_hot and 51.9° at sf_hot (``signoff sim`` on a copy of the schematic), below the 58° of the plan. Two Rz units (10 kΩ) gave 56.6°. Fixed with one unit (20 kΩ), whose left-half-plane zero near 7 MHz leads the follower pole: 62.4° at fast_hot and 61.6° at sf_hot on the extracted core, and 2.36 MHz of bandwidth at slow_cold. A larger Cc was not used, because it took the bandwidth at slow_cold to 2.0 MHz or less.

Divider units at twice the width
   The divider's ratio carries 0.24 % of gain sigma at slow_cold, the largest share after the copies. Units of 2 by 155.2 µm in the divider took the whole sigma from 0.575 to 0.566 % only, and put enough body capacitance on fb to cost 5.6° of ICF margin at fast_hot (58.3°), so the divider keeps the unit size.

Operating point through a fallback
   Two gain-bench runs (a slow_cold sample and a hot sample at vicm 0.45 V) reached their operating point only through ngspice's fallbacks, and tt, vicm 0.3 V, sample 10 failed both gmin steppings in the gain and the offset bench. The circuit has one operating point: five node sets from opposite states, gmin and source stepping and a 100 µs supply ramp all land within 15 µV at out, and the bias alone solves directly. The first Newton iterations throw the rppd ends far outside the model's range, and the nodes joined only through rppd units (the divider, and nshunt and comp) then leave the matrix as singular. Node sets of the bias lines, gentler gmin stepping and a zero input at the start only moved the failures between samples. Fixed in the gain and offset benches with ``.option rshunt=1e12``, 1 TΩ from every node to ground: over 480 runs at four corners no matrix was singular and no stepping failed, and no figure moved by more than 0.0001 % (``signoff sim signoff/bulsia.toml gain offset --corner tt,slow_cold,fast_hot,sf_hot``).

First drawing of the summer and the bias
   The kit's DRC found, in the first summer, contacts outside the poly of the 0.13 µm power-down switch (Cnt.g), Metal3 and Metal4 shapes below the minimum area (M3.d, M4.d) and Via2 too close (V2.b), and in the first bias the same Cnt.g fault on its 0.13 µm and single-finger devices with Metal1 and Metal2 width and area faults beside them (M1.a, M1.d, M2.b) (``signoff run signoff/summer.toml --only drc`` and likewise for bias). The gate bar that the shared helper draws on a 0.13 µm gate is too narrow to hold a contact, so the switch got a wider bar, and the small devices a poly pad and their own straps, and the via stacks were moved off the drop columns. Both then passed DRC and LVS.

Redrawing the summer with its cascodes
   The first drawing of the cascoded summer stopped in ``make gds`` for want of a Metal3 column, first for nb at a cascode half and then for out through the group, because the one-finger halves had 2 µm pins and the out drop rose through the transistors. The cascode halves and the mirror group now take 4 µm pins, and the out drop rises at the right edge. The kit's DRC then found the cascode row off the 5 nm grid (an unrounded pitch) and Metal3 below its minimum area where the vdd trunk lay exactly on its pins (M3.d) (``signoff run signoff/summer.toml --only drc,lvs``), and a build with the planted 10 µm capacitor stopped for want of a column for out, because the transistors followed the capacitor's top down and the out drop had to rise through them. The pitch is rounded, the vdd trunk lies one track off its pins, the capacitor stands flush with the right edge, and the well starts above the rppd column whatever the capacitor's size. Trial switches at w = 0.15 µm then left Metal1 below its minimum area at the vias of narrow() (M1.d), which now pads them.

Top level rotated by a displacement
   The first assembly placed a block with ``pya.DTrans(10, 10)``, which KLayout reads as a rotation code and a mirror flag, so the core stood rotated by 180° and no label met its metal (a trial of the top level outside the repository). Every placement now passes a ``pya.DVector``, in the shared helper too.

Top-level leg without a column
   The first top-level script gave each block port its Metal5 leg in port order, and the summer's vbn trunk, 3.6 µm long and below the out, sa and sb trunks, found every column over it taken (``make gds`` stopped). The shortest trunks now take their columns first.

Output through the enable edges
   out reached 1.117 V after en rose and 0.565 V after en fell at slow_cold (``signoff sim signoff/bulsia.toml startup --corner slow_cold``, extracted blocks), because the bias overshoots as it starts and the pull-up on sb kicked out through Cc as en fell. Fixed by holding the output device cut, out clamped to vref, sb at sa and the sink off until a timer on vbn runs out, and releasing all four at once (Enable edges, with the three attempts before it).

Common-mode sweep stuck at 1 fA
   With the release switches drawn, sample 20 of the cmrr bench at fast_hot (``make model_spread``, three blocks extracted) failed gmin and source stepping at its first point and ran for over 10 minutes in ngspice's transient fallback, where it was stopped; the same sample on the schematic solved in 7.2 s. An operating point at the default tolerances, found first, did not help: the sweep after it stuck at the same point, so the first point at abstol 1 fA on the extracted netlist was the fault. The bench now holds abstol at 1 pA with reltol and vntol as before: the sample solves in 7.7 s, the two tolerances of the bench differ by 0.0005 dB there, and the row moved from 70.501 to 70.498 dB (``signoff sim signoff/bulsia.toml cmrr --corner slow_cold --samples 30``).

Startup probe on the extracted bias
   On an extracted bias the startup bench's device probe named no device, ngspice logged a failed measure and printed startup_branch_na empty (RL-1). Fixed with benches/startup.py, which finds the device by its terminals.

CH2 charge at unequal impedances
   The output cell's glitch at each chop edge was 1.64 mVpp at zero input, because fb takes CH2's charge back through 6 kΩ and vref through 100 Ω. Fixed with 6.7 kΩ at CH2's vref input (Chopped mode).

Chopped mirror charge into sb
   CH4 at w = 8 µm put 1.09 mVpp on out at each edge through the sb cascode. Cut to 0.31 mVpp with w = 2 µm, at 21 mV of mirror VSD (Chopped mode).

Gate netlist in ngspice
   With chopclk's gate netlist in the amplifier, transients stopped with a timestep too small and the cmrr sweep found no operating point at slow_cold. The static benches now use klu and 1 TΩ shunts (trtol 1 in the startup decks, gmin 1e-15 in the model bench), and the chopped ones gear, gmin 1e-15 and trtol 1. The cmrr row and the noise stretch row at slow_cold are still open (Chopped mode, Simulation with the gate netlist).


PCell library's temp file shared between builds
   In one CI run the planted miller_cap_small fault failed to build, with no catch: its ``make gds`` stopped as KLayout started, because /tmp/bondpad_code_pre.py was missing (``bash .ci/run`` in a fresh clone, report of signoff/bulsia.toml). The kit's PCell library writes that file to the temp folder, loads it and deletes it each time KLayout starts, and signoff built the amplifier's two faults at the same time (the other build ended 7 s later), so one KLayout deleted the other's file. ``make gds`` now gives each checkout's KLayout a temp folder of its own, build/klayout/tmp. The GDS of every block is unchanged byte for byte.
