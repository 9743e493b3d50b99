Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and read only the requirements and the plan. They worked concrete cases through it at the worst corners and reported the faults they could show. A second reading of the plan later added DR-11. The cascodes that the first simulations called for (DR-12) changed the architecture, and that change was reviewed the same way, by a reviewer who read only the requirements, the plan and the change (DR-13, DR-14). The first circuit was then reviewed on the schematic at its corners (RV-1 to RV-7), and the amplifier with its drawn and extracted core over mismatch and at the skewed process corners (RV-8 to RV-13). Drawing the summer, the bias and the top level turned up RL-1 to RL-4, a review of the noise, the loop gain over the output range, the enable edges and the model found RV-14 to RV-18, and the review of the plan's chopped mode found DR-24 to DR-28. Each finding below keeps its failing case, its severity, what was done and the bench or run that covers it. Runs marked outside CI are recorded in the design notes when they are made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - With the output fed back whole (Ro = 10·Ri) the output cell's follower swings 0.3 V while the input cell's swings 15 mV, and the MSU and MF output conductance costs −1.4 to −4.7 % of gain and an HD2 near −45 dB at slow_cold.
     - serious
     - Two equal ssf cells with the same R, and a 9:1 rppd divider from out to vref that sets the gain. Each cell sees at most ±15 mV.
     - gain bench (gain_error at vicm 0.3 and 0.45 V), thd bench, every corner
   * - DR-2
     - The cmrr row takes mean − 3σ of per-sample CMRR in dB. A zero-mean shift spreads the dB figure by about 9.6 dB whatever its size, so an 80 µV shift sigma fails for most seeds.
     - serious
     - Budget the sigma of the input-referred shift from 0.3 to 0.45 V at 10 µV or less, which needs gSU + goF ≤ 0.27 µS at slow_cold and vicm 0.45 V (long MSU and MF).
     - cmrr bench, 30 samples in CI; a 200-sample run outside CI
   * - DR-3
     - The output cell's nonlinearity reaches out 1:1. With the full swing on its follower, MD near triode at out 0.15 V (85 C) or MSU near VDsat at 0.45 V (−40 C) each give about −50 dB THD.
     - serious
     - The divider of DR-1 limits the output cell to ±15 mV. The out sink is sized for 0.15 V at fast_hot.
     - thd bench at every corner; crossing ff, 85 C, 1.14 V
   * - DR-4
     - Output pole at 3× and follower loops at 5× the crossover leave 50.6° at fast_hot once 0.2 pF on sb and the bcs cmim are counted. The divider adds a pole with the output MD's gate capacitance.
     - serious
     - Cc = 1.5 pF, gm of the output device ≥ 180 µS, output pole ≥ 4×, follower loops ≥ 8× and the divider pole ≥ 10× the crossover; margins judged at fast_hot.
     - loop bench (phase_margin), ssf bench (input_follower_margin, output_follower_margin), every corner
   * - DR-5
     - The constant-gm bias raises IB 1.2 to 1.5× at ss, −40 C, 1.14 V with bcs passives, leaving 10 to 30 mV of MSU margin at vicm 0.45 V. At ff, 85 C, 1.14 V the out sink leaves saturation at 0.15 V and MS keeps 40 to 100 mV.
     - serious
     - Headroom stated at its worst crossing for each node, and crossing runs of each block outside CI. A miss there becomes a kept row or a pending item.
     - crossing runs (ss, −40 C, 1.14 V, bcs; ff, 85 C, 1.14 V; tt with bcs and wcs)
   * - DR-6
     - The follower-margin rows could not run once gm_core is drawn, because the MD-MF loop is inside the extracted cell and ssf is no longer a listed cell.
     - serious
     - The va and x nodes are named so that the extracted core keeps them as labels, and the ssf bench finds each MF by its terminals (drain on va, gate on x) rather than by instance name.
     - ssf bench on the extracted core
   * - DR-7
     - The startup row read out at one instant with zero input. A dead bias leaves out at vref (0.3 V), inside the row. A half-on start-up or a ringing output also passes, and en is never stepped.
     - serious
     - The bench holds vd = +10 mV, so a live amplifier settles at 0.4 V and a dead one reads 0.3 V. It also prints the ripple of out over the last 10 µs, out with en low and after en returns high, and the supply current both ways.
     - startup bench
   * - DR-8
     - op taken from the inp half in both cells turns the loop positive and latches out to a rail.
     - minor
     - The port table names on as the ML drain gated by the inp half, and gm_core is wired to it.
     - function bench (function_typical)
   * - DR-9
     - At vicm 0.45 V the input cell's MSU has 0.15 V less VSD and its MF 0.15 V more VDS than the output cell's, so equal cells no longer cancel exactly.
     - minor
     - A 1 % line of its own in the gain budget, and long MSU and MF.
     - gain bench at vicm 0.45 V
   * - DR-10
     - The CPU estimate left out the planted faults, each rerunning its row at every corner, and the drawn core's DRC, LVS and extraction.
     - minor
     - Counted in the plan. The time of one offset run and of the whole CI run are measured and given in the README.
     - CI time, README
   * - DR-11
     - The closed-loop estimate T = H/(1 − H) from v(va)/v(in) counts the MD gate-to-source capacitance as loop gain. With both inputs driven together it reads about 96° where the real MD-MF loop has 45°, and differential drive hides the worse mode because R then loads va.
     - serious
     - The ssf bench breaks each loop with a probe (series source and current injection) at the MF gates, drives the two halves in phase and in antiphase, and reports the lower margin. The closed-loop figure is still printed beside it for comparison.
     - ssf bench (input_follower_margin, output_follower_margin, and four rows of the project's own, one a mode); tests of the probe arithmetic
   * - DR-12
     - Measured at tt on the first schematic: −3.0 % of gain error at vicm 0.45 V, because MF's drain follows va while ML's sits on the summer node and the NMOS output conductance is 0.22 to 0.27 per volt. The ICF loop had 37.7 dB of DC gain, below the planned 46 dB, and with en low out rose to 1.198 V.
     - serious
     - MF and ML cascoded from a new line vbc made in the bias, so both sit at one N-unit VGS plus IB·R of VDS. The summer takes en in place of its unused vbp and holds its output device off while disabled, and vbc falls to vss.
     - gain bench, loop bench (DC gain printed), startup bench (out with en low)
   * - DR-13
     - From the review of DR-12: with vbc one N-unit VGS above MF's source, MF and ML (3.6 µA per square against the N unit's 2) keep about −0.02 V of VDS margin at ff, 85 C once IB rises to 11.6 µA.
     - serious
     - One rppd unit under the bottom diode of the vbc stack adds IB·R (about 80 mV) of VDS. The gain error at fast_hot moved from +0.75 to +0.79 %, so the margin was not what set it.
     - gain and thd benches at fast_hot; crossing run ff, 85 C, 1.14 V
   * - DR-14
     - From the review of DR-12: at fast_hot the two cells at different common mode cost 1.37 % of gain (budget 1.0 %), and the input follower margin is 56.1° at slow_cold (budget 58°). Both rows hold with margin, so these are budget lines only.
     - minor
     - None. The cause of the fast_hot spread was found later (RV-7).
     - gain bench at vicm 0.45 V; ssf bench and its four per-mode rows of the project's own
   * - RV-1
     - The input follower margin is 56.1° at slow_cold, in phase, on the schematic, 6° above the row before the drawn core adds its capacitance on va and x.
     - serious
     - The drawn va and x were kept to one trunk each beside the drivers (57 to 60 fF on va and 31 to 33 fF on x, extracted). On the extracted core the margin is 56.2° at slow_cold, so no resizing was needed.
     - ssf bench on the extracted core (input_follower_margin and its two per-mode rows)
   * - RV-2
     - The cmrr row read 55.7 dB from 30 samples, with a 15 µV shift sigma against the 10 µV budget, which 30 samples leave uncertain by several dB.
     - serious
     - Settled by 200 samples on the extracted core: mean − 3σ is 54.6 dB (mean 87.3 dB, sigma 10.9 dB), and the input-referred shift sigma is 13.2 µV. The row holds, so the cause (MSU output conductance) was not changed. The 10 µV budget line stays missed.
     - cmrr_200 (make target, outside CI), recorded in the design notes; cmrr row in CI
   * - RV-3
     - At slow_cold a 10 ms supply ramp with vref from 10 Ω stops with 'timestep too small' at about 5.66 ms, where the bias snaps on near 0.65 V of supply.
     - serious
     - The stop is a step-size failure at the bias's own turn-on, not a fault of vref. At ss, −40 C the beta multiplier regenerates in about 2 µs near 0.64 V of supply, and a step grown to several µs cannot follow it, with 10 Ω or 100 Ω. The ramp bench holds its step to 200 ns, and all 56 cases (four ramps, two vref sources, three corners and four crossings) complete and hold on the extracted core.
     - startup_ramps (make target, outside CI), recorded in the design notes
   * - RV-4
     - With en low at fast_hot, out rests at 0.277 V, 23 mV below vref, because about 0.1 µA leaks from out.
     - minor
     - Fixed. The leakage was the output sink (66 nA a device at ff, 85 C with vbn at vss). An NMOS switch gated by en now stacks under the sink, and out rests at 0.30013 V at fast_hot and within 0.13 mV of vref at every corner and crossing.
     - startup bench (out_disabled_v at every corner); startup_ramp rows in benches/crossings.toml
   * - RV-5
     - The supply current is 81 µA at slow_cold and 182 µA at fast_hot (124 µA at tt), and the specification limits it at tt only.
     - minor
     - Recorded per corner and crossing in the design notes. The model carries it per corner once it is built.
     - supply bench at every corner; crossings
   * - RV-6
     - Input noise is 63 µVrms at tt, spread over MD, MS, MSU, the summer mirror, R, ML, MF and the divider, so no single change reaches the 40 µVrms stretch row.
     - minor
     - The per-device table is kept in the design notes. No change, the row is a stretch row.
     - noise bench (stretch row)
   * - RV-7
     - DR-14's fast_hot gain spread between vicm 0.3 and 0.45 V (1.37 % against its 1.0 % line) had no known cause.
     - minor
     - Found: the short driver's output conductance at low VSD. At fast_hot and vicm 0.3 V the drivers sit at 0.19 to 0.23 V of VSD, where gds/gm is 0.8 to 1.2 %, against 0.5 % at 0.45 V, so the follower gain of the two cells no longer matches. No change, because a longer driver puts more gate capacitance on va and costs follower margin (the first driver, 160 µm by 1 µm, had 36°), and the row holds at +0.79 %.
     - gain bench at vicm 0.3 and 0.45 V, every corner

   * - RV-8
     - The gain_error row held on nominal devices only, though the gain error is untrimmed. Over 30 samples the gain sigma was 1.57 % at slow_cold (extracted core), so single parts reached −3.35 % and mean − 3σ about −4.8 %. MF and ML (16 µm² at gm/Id 10, 15.6 at slow_cold) carried 1.37 % of the 1.43 % sigma of the schematic.
     - serious
     - The row now takes 30 samples at every corner and holds mean ± 3σ. MF and ML grew to 198 µm² at W/L 4.5, the cell resistors to twice the unit width, and one Rz unit restores the ICF margin that the slower follower took. Gain sigma at slow_cold is 0.50 %, and mean ± 3σ stays within −1.79 and +1.45 % at every corner.
     - gain bench (gain_error, 30 samples, four corners, both common modes); per-group split in the design notes
   * - RV-9
     - At sf, 1.14 V, 85 C with bcs passives and vicm 0.45 V the gain error was +2.04 % on nominal devices and THD −56.5 dB, because the output cell's driver kept 0.146 V of VSD with out at 0.15 V.
     - serious
     - sf_hot is a corner of every row. The driver was halved in width (higher VSG) and the wider MF runs at a lower VGS, so the least driver VSD is 0.271 V at sf_hot. The gain error there is −0.57 and +0.12 % and THD −66.8 dB. A row of the project's own holds every driver's VSD at 0.2 V or more at every corner.
     - headroom bench (driver_headroom), gain and thd benches at sf_hot; crossings with sf and fs
   * - RV-10
     - The drawing did not keep the matching that the simulation assumes. MF a to d then ML a to d stood in one row without dummies, each copy 32 µm from its follower, and the MD and MS cross-quads were one device a half on a diagonal.
     - serious
     - Redrawn. MF and ML are two units each, run MF ML ML MF up a common-centroid array of eight rows with dummy rows and end dummies, and MD and MS are split in two a half on diagonals about one centre.
     - layout/gm_core.py and its matching table in the design notes; gm_core.toml (DRC, LVS, gain_error_drawn at four corners)
   * - RV-11
     - The kit's Magic deck extracts no n-well junction, so each driver well on va (141 µm² and 48 µm of edge, 32.5 fF at zero bias) was missing. With it the input follower margin at slow_cold fell by 1.7° to 54.6°.
     - minor
     - layout/wells.py adds every well's junction capacitance at zero bias, from its drawn area and edge, to the netlist that signoff simulates. The eight driver pieces now hold 19.1 fF each, two on each va, and the follower margins are 77.3° and 76.0° at slow_cold with them.
     - ssf bench and its per-mode rows, every corner, on the netlist with wells
   * - RV-12
     - Out after en rises with the supply up, out with en low and the start-up branch current were printed by the startup bench and held by no row.
     - minor
     - Rows of the project's own: out after re-enable 0.35 to 0.45 V, out with en low within 5 mV of vref, start-up branch current at most 5 nA, at every corner.
     - startup bench (startup_reenabled, startup_disabled, startup_branch_off)
   * - RV-13
     - Two gain-bench runs (a slow_cold and a hot sample at vicm 0.45 V) reached their operating point only through ngspice's fallbacks, and in the review's own run tt, vicm 0.3 V, sample 10 failed both gmin steppings.
     - minor
     - Numerical, not a second state. Node sets from opposite states, both steppings and a supply ramp all reach one operating point, and the bias alone solves directly. The first iterations throw the rppd ends out of the model's range and the divider nodes, joined only through rppd, leave the matrix as singular. The gain and offset benches now shunt every node with 1 TΩ (``.option rshunt``), which moves no figure by more than 0.0001 % and left no singular matrix and no failed stepping in 480 runs.
     - gain and offset benches at every corner over 30 samples, their run logs
   * - RL-1
     - An extracted bias renumbers its devices, so the startup bench's probe of the start-up device (@n.xdut.xbias.xkick) names nothing there. ngspice exits 0, logs a failed measure and prints startup_branch_na empty.
     - minor
     - benches/startup.py finds the device in the netlist that signoff supplies by its terminals (gate on nstart, drain or source on vbp) and points the probe at it. On the schematic it gives the plain deck's figures to the last digit.
     - startup rows of signoff/bias.toml and signoff/bulsia.toml at every corner; tests/test_startup.py
   * - RL-2
     - With the summer simulated from its layout, the Miller fault, a patch of cells/summer.spice alone, no longer reached what was simulated, and phase_margin held in the faulty copy.
     - minor
     - layout/summer.py draws the capacitor at the schematic's size, so the fault's build now redraws and extracts the blocks (``make layout``) and the fault reaches the drawn summer.
     - faults check of signoff/bulsia.toml (phase_margin)
   * - RL-3
     - With the three blocks extracted, the cmrr row reads 48.2 dB at mean − 3σ of its 30 samples at slow_cold, against 50 dB. The drawing moved no DC figure (the nominal shift is −38.1 µV at out either way), but the extracted blocks list their devices finger by finger, so the same seeds draw other parts, and one of the 30 has almost no shift (147 dB), which lifts the dB sigma from about 10 to 14.6 dB. Over 200 samples of the same configuration the figure is 60.7 dB.
     - serious
     - Split by device group over the same samples, the shift sigma (71 to 88 µV at out) came from MS, ML, MF and the summer mirror (33 to 38 µV each) and MD and MSU (21 to 23 µV), so no one group carried it; two attempts on the input cell are recorded in the design notes. The noise resize (R from 10 to 4 kΩ, the drivers at 1.5 IB) then took the shift sigma to 41.8 µV at out, and the row reads 70.5 dB at mean − 3σ over its 30 samples with the three blocks extracted; it has left the pending list.
     - cmrr bench, 30 samples in CI; ``make cmrr_200``
   * - RL-4
     - The locked offset row names no corners, and signoff samples a row without corners at the typical corner alone, so slow_cold, fast_hot and sf_hot were no longer judged for offset.
     - minor
     - A row of the project's own (offset_every_corner) holds the same limit over 30 samples at each of the four corners: 1.64 to 1.71 mV at the time, 0.79 to 0.84 mV after the noise resize.
     - offset bench, 30 samples at four corners, both common modes
   * - RV-14
     - The ICF loop gain at fast_hot was 34.9 dB with out at 0.15 V (35.2 and 36.9 dB at ff and fs, 85 C, 1.14 V), against 45 dB at rest, because the out sink runs in triode there and its series switch takes 2 mV more. The incremental gain near that end was about 1.8 % low, the source of fast_hot's −0.64 % mean gain error and −64.8 dB THD. The design notes gave 115.
     - minor
     - The summer mirror is cascoded (a low-voltage cascode mirror with its own replica bias), so the loop gain comes from r_sb·gm_CS. The loop bench prints T0 with out at 0.15, 0.3 and 0.45 V, and rows of the project's own hold 150 at rest and 100 at both ends at every corner. The design notes' figure is corrected.
     - loop bench (loop_gain_rest, loop_gain_low_end, loop_gain_high_end), every corner
   * - RV-15
     - The model's offset and common-mode terms came from nominal blocks (1e-11 V and 1e-10 V/V), so a chip simulation saw none of the 1.7 mV offset sigma of the transistors.
     - minor
     - ``make model_spread`` takes the offset and the common-mode shift of 30 samples at each corner from the offset and cmrr benches and writes parameter files at mean − 3σ and mean + 3σ with the statistics they came from. ``make model_test`` runs the model with each and checks its offset and shift against those statistics.
     - make model_test (in CI); make model_spread, outside CI
   * - RV-16
     - out reached 0.570 V for 0.59 µs when en fell at slow_cold and dipped to 0.022 V for 86 ns when en rose; the startup bench sampled out at fixed times only, so no row saw it.
     - minor
     - The startup bench reads the lowest and highest out through each edge and the time out takes to settle within 5 mV. A row of the project's own holds out within 0.1 to 0.5 V through both edges at every corner. The summer holds its output device cut, out clamped to vref, sb at sa and the sink off until a timer on vbn runs out after en rises, and then releases all four at once (design notes, Enable edges).
     - startup bench (enable_edge_low, enable_edge_high), every corner
   * - RV-17
     - The noise row's pending reason named 1/f noise, but 58.4 of the 65.5 µVrms at tt lay above 10 kHz (a white floor near 55 nV/√Hz), the table by device predated the resize, and no attempt on the circuit was recorded.
     - serious
     - ``make noise_split`` gives the noise by group in two bands. Six attempts are recorded in the design notes: R 4 kΩ, a 6 kΩ divider, Cc 3 pF, the drivers at 1.5 IB with 2.25 times their first gate area. The row reads 36.3 µVrms at tt and 38.0 µVrms at sf_hot on the schematic and 33.2 to 38.0 µVrms over the four corners with the three blocks extracted, and has left the pending list.
     - noise bench (noise, stretch), every corner; make noise_split, outside CI
   * - RV-18
     - The offset row named three corners, so sf_hot never judged the offset, though the specification holds every row at every corner unless it says otherwise.
     - minor
     - The locked limits now give the offset row no corners, and they are copied unchanged. signoff samples a row without corners at tt alone (RL-4), so the row of the project's own, offset_every_corner, holds the same limit over 30 samples at each of the four corners.
     - offset bench, 30 samples, four corners, both common modes
   * - DR-24
     - The RRL stayed powered in the static mode with its AC-coupled sense and no DC feedback, so its integrator would run its own offset to a rail and inject the full correction range (about ±7.4 mV at the input), and the start-up rows would fail. With clk stopped and chop high the phases froze, some states with both input switches open.
     - serious
     - chopclk forces p1 and m1 high and run low asynchronously when chop, en or the clock monitor's alive falls. The RRL holds its integrator at zero correction and cuts its pair while run is low. Gaps and overlaps come from gate delays, so every frozen state is valid, and clkmon drops alive about 2 µs after clk stops.
     - every static bench with the chopping circuits present and chop low (make test); make logic_test (clk stopping, chop falling at every phase); chop_return row not built yet
   * - DR-25
     - Gating the out sink at its gate would bring back RV-4 (out 23 mV below vref with en low), and no sink gives T0 ≥ 150 at out 0.15 V.
     - serious
     - The series switch stays, and the loop gain comes from r_sb·gm_CS of the cascoded mirror (RV-14).
     - loop bench (loop_gain_rest, loop_gain_low_end, loop_gain_high_end) and startup bench (startup_disabled), every corner
   * - DR-26
     - CH3 at sa and sb would short sb to sa for every make-before-break overlap and open the ICF loop, and the RRL's 35 dB was short of the 39 to 43 dB that the worst sample and the correction range need.
     - serious
     - CH3 sits between each ML and its cascode (cells/gm_core.spice), CH4 below the cascodes of the summer mirror, gaps and overlaps under a nanosecond come from gate delays, and the RRL is sized for 45 dB.
     - chop_offset bench (chop_ripple, make chopped, outside CI); the row stands unmet at 2.91 mVpp on the pending list
   * - DR-27
     - Chopped rows at 80 samples with 50 µs of RRL settling each would take 60 to 100 CPU-minutes on top of CI, and ±60 µV at the input is only twice ngspice's default tolerance at out.
     - serious
     - The chopped benches set vntol 1e-7 and their own options. One chopped run with chopclk's gate netlist took about 50 CPU-minutes (24 µs simulated, trtol 1), far more than the plan's estimate, so the chopped rows run outside CI (benches/chopped.toml, make chopped) and stand on the pending list. The preset near the final state is not built yet, and the figures have not yet been checked at tighter tolerances.
     - make chopped, outside CI; CI time in the README
   * - DR-28
     - The first noise split could not be met, because the cells' R alone gave 18.2 to 19.9 µVrms and the divider 17.3.
     - serious
     - The split with R near 4 kΩ, Cc 3 pF and a 6 kΩ divider (RV-17). The chopped mode adds the input switches and the 6.7 kΩ at CH2's vref input, so the stretch row reads 38.3 µVrms at tt on the schematic.
     - noise bench (noise, stretch), every corner

