Design notes
============

Each note says what failed, why, and what was changed. Each figure says whether it comes from the
schematic or from an extracted layout. Figures in the block notes come from each block's own
testbenches with a stand-in bias, which were run by hand while the block was designed and are not
kept in the repository. Figures from the repository's benches name the bench and the command or
sign-off run that made them.

Bias loop
---------

- vbpc too high. The first cascode bias left the w=2u l=8u reference device only 0.16 V beyond
  saturation, because body effect raises the w=2u l=2u cascode's Vsg to about 1.13 V. vbpc now
  comes from a 0.5u/16u diode stacked on a wide diode in its own well, which keeps at least 0.41 V
  of margin at every corner.
- The op-amp's output cascodes could not sit on vbpc. The output rests near vbp, about vdda - 1.2 V,
  while vbpc is near vdda - 2.1 V, which puts the cascode in triode. They take their own bias
  (vbpl, about vdda - 1.45 V) and are 4u/1u wide.
- Crossover was 125 to 190 kHz. The gates on vbp already add about 0.45 pF and the first input pair
  had 6 uS. The tail went to 1.5 uA with a weak-inversion pair, the bias mirrors on vbp were made
  small and the compensation cap went to 12u x 12u. Crossover is now 0.58 to 0.75 MHz.
- Op-amp offset was 1.4 mV (sigma, 12 mismatch samples), 2.6 % of I_ptat. The pair went from 20u/2u
  to 40u/4u and the sinks to 3.5u/16u, for 0.65 mV. Larger load devices put the mirror pole near
  crossover and were reverted.
- The op-amp drew 4.25 uA against 3.5 uA. The 0.5u/8u bias mirrors carry 0.29 uA by the
  narrow-width effect. The sinks were resized, for 3.34 uA.
- Start-up pull-up: one always-on 0.5u/100u PMOS drew 0.46 uA. Six 0.35u/100u in series draw 57 nA,
  but their channel charge held the kick node low for 7 to 9 us after a 1 us ramp. A 5u x 5u
  cap_cmim from vdda to the kick node brings dVBE inside 1 % within 2.7 us.
- With a 0.5u/4u pull device, the npn13G2 stopped a start-up transient at a 2.5e-20 s timestep. The
  softer 0.5u/10u pull device avoids it.
- Four separate rppd segments left floating nodes that gave singular-matrix warnings. One rppd with
  b=3 (four legs of 52.56u) replaced them.

Trim DAC, level shifter and vddd detector
-----------------------------------------

- The first vbuc diode (W/L 1/40) squeezed the unit source to 0.13 to 0.24 V of Vsd and vbu fell to
  0.9 V at code 511. A 0.5u/80u diode gives 0.5 to 0.65 V at tt.
- The sink cascode bias first held the sink drains 0.4 V above the reference diode, for a +0.45 %
  gain error. A 2u/2u diode brings them within 0.1 to 0.2 V.
- The kit's hv NMOS has a larger threshold mismatch than the PMOS, so 8 um2 per LSB gave a 3-sigma
  DNL of about 2.3 LSB. Fingers of 0.3u x 30u (9 um2, moderate inversion) give 1.0 to 1.2 LSB at
  3 sigma in a 30-sample run at slow_cold.
- The DAC's vbn node, charged by 1 uA alone, kept the units outside 1 % for 26 us after power-up.
  Less gate area and a start-up kick into the cascode node, ended by a sense device on vbu, bring it
  to 12 us. A shortened reference diode was tried and dropped, because it gave +13 to +22 % gain
  error that moved with the corner.
- The vddd detector lost hold at power-up with vddd absent. The sense node discharged into the
  channel charge of its long pull-up chain. A blocking diode and a 24 fF kick cap from vdda hold it.
- The detector's trip point was 0.53 V at fast_hot with a weak-inversion sense device. At l=9u the
  device sits in moderate inversion, and the trip spans 0.64 to 0.86 V over the corners.
- The DAC's sinks were multi-finger devices of 0.3u x 30u fingers (365 for the reference). A
  multi-finger PCell extracts one device a finger, about 1,150 for the DAC, and the narrow-width
  effect of this kit is large: eight 0.3u fingers at l=30u carry only 34 to 63 % of the current of
  one 2.4u device, while eight 2.4u x 30u devices in series carry 1/8 of one within +1.2 to +1.9 %
  (operating points, run by hand). Every sink is now built from groups of one 2.4u x 30u device,
  eight units' area each, and fractions of a group are series stacks: the reference is 45 groups
  with stacks of 2 and 8, the fixed part 23 groups with stacks of 2 and 4, each segment 4 groups,
  the bits 2, 1 and stacks of 2, 4 and 8, the cascode-bias source 5 groups. k = 0.52 + code/365
  is kept. The schematic holds the same 166 groups and 20 dummies as the layout, 240 devices in all.
  The dac_trim bench at tt without mismatch gave step_c 0.0551 C and a range of 38.458 mV, against
  0.0542 C and 38.452 mV before (`signoff sim signoff/wastro_dac.toml dac_trim --corner tt
  --schematic --samples 0`).

Array and chopper
-----------------

- Resistors worked out by hand from the plan's NF figures (2.13 kOhm of rsil, 345 Ohm of rppd) left
  +0.53, +0.66 and +0.87 % at -40, 27 and 125 C. The npn13G2 pair's real floor is +1.22, +2.36 and
  +4.08 %, because the model's reverse Early voltage (VER = 5.3 V) adds 0.4 to 0.7 % to the NF term,
  and the rppd contacts lower that resistor's TC. The values were tuned in simulation to 2.43 kOhm
  and 351 Ohm, and the rppd was widened to 4 um so that its contacts stay near 5 % of its value.
- A comparison bench without the chopper showed a false 124 uV shift. Its 2 pF caps were left
  floating, and gmin stepping settled on a wrong operating point. With the caps tied, the chopper's
  own effect is about 5 nV.
- The first extracted array read dVBE 0.17 to 0.27 % lower than its schematic, and the whole core
  missed dvbe_error at slow_cold, 125 C (-0.511 %, dem_op, `signoff sim signoff/wastro.toml dem_op`
  with the array and the loop extracted). Two things in the drawing were not in the schematic. The
  rsil of each side is drawn as four strips interleaved with the other side, which adds six strip
  ends (about 54 Ohm, -0.14 %). Each unit device is drawn as two W=1u halves for the common-centroid
  row, and two 1u halves carry 4.1 % more current than one 2u device at the same gate voltage, which
  grows the series-resistor term (-0.09 %). The schematic now has the four strips and the two halves,
  so it simulates like the layout, and the DAC's diode-connected unit copy (MUNIT, MUNITC) is drawn
  as two halves as well, so the units carry k I_ptat again. The rppd went from 5.14 to 5.22 um
  (356 Ohm), chosen from dem_op and array_op swept at 5.14, 5.22 and 5.30 um on the nine corner and
  temperature runs, which centres the two benches against each other. Extracted figures after the
  change: dem_op -0.35 to +0.21 %, array_op -0.20 to +0.37 %.

Layout
------

The array and the three cells of the bias loop are drawn by layout/wastro_array.py and
layout/wastro_loop.py, the trim DAC by layout/wastro_dac.py, the chopper by
layout/wastro_chopper.py, and the level shifter and vddd detector by layout/wastro_control.py, all
on the kit's PCells. Figures here come from `signoff run` or `signoff sim` on each block's own
configuration (extracted, capacitance only), as each note says. In the CI run of commit 6111b5e
every configuration ended SIGNOFF PASS: dac_trim_step 0.056 to 0.065 C (tt, 10 samples),
chopper_dvbe_error -0.35 to +0.21 %, control_startup 0 to 10.4 us.

- Array, DRC. The npn13G2 pSD rings were 0.30 um apart at the 7.0 um pitch and 0.27 um from the
  ptap strips, under the 0.31 um of pSD.b (54 errors). The gaps are filled with pSD. The unit riser
  and the MSX gate riser ran 0.21 um apart over more than 1 um, where wide lines need 0.22 um (M1.e,
  12 errors). The unit riser was narrowed, which opens the gap to 0.25 um. The xm pin box was centred
  off the 5 nm grid, so every label is now rounded to 10 nm.
- Array, floorplan. The first rppd dummy overlapped the shared ptap strip. One outer ptap ring now
  surrounds the resistors, and the shared strip stops at the top of the npn array.
- Array, extraction. `signoff extract` refuses a port whose labels are not joined by metal, so a net
  cannot be joined by labels alone.
- Loop, phase margin. The first extracted loop had 81.7 deg at slow_cold, 27 C, against 85.5 deg on the
  schematic, and crossover fell from 0.66 to 0.54 MHz. Removing the wiring capacitance one net at a
  time found the op-amp's folding node foldr alone: without it the margin was 85.9 deg. foldr ran
  beside foldl (13.9 fF) and vbpc (13.1 fF) on neighbouring Metal3 spines and Metal2 tracks. The input
  pair moved next to the sinks and cascodes, and the spine pitch went from 0.7 to 1.4 um and the track
  pitch from 0.6 to 1.0 um. foldr now couples 2.6 fF to foldl and 4.0 fF to vbpc, and the margin is
  83.8 to 85.0 deg over the nine runs. The remaining 1.5 deg is the wiring on foldr and on vbp.
- Loop, PCells. The via_stack PCell raised an exception when its via counts were given as strings,
  and KLayout printed it and wrote an empty cell. The script now stops on any PCell that draws
  nothing, and passes the counts as integers.
- Loop, DRC. Minimum-area errors on the Metal2 landings of the npn collectors, on Metal3 spines
  that serve one track and on the Metal4 of the via stacks were fixed by enlarging all three. LU.a
  failed because parts of the 40u input pair and of the 100u pull-ups lay more than 20 um from a
  well tie. The input pair's ties now run the row's full height, every pull-up has a tie along its
  length, and the op-amp's PMOS rows have a tie every one or two devices.
- Loop, extraction. The rppd body extracts as a floating net with 27 fF to vss, which signoff ties
  off. The rppd model carries the body capacitance already. The junction capacitance of the tail
  well (about 27 x 41 um) and of the bpcu well is not extracted. Both are common-mode or bias nodes.
- Array and bias core, M1.e. The collector-to-base straps of every core npn13G2 stood 0.20 um from
  the 0.7 um emitter Metal1 over its 1.56 um run, where a line wider than 0.3 um needs 0.22 um (32
  places in the array, 36 in the bias core). With the collector and base bars the straps close a
  Metal1 ring round the emitter, and the kit's KLayout deck, as signoff runs it, reported no error
  there. The straps now start 0.6 um from the device's centre, 0.25 um from the emitter.
- Op-amp, LU.b. The vbnc diode (w = 0.5 um, l = 40 um) had a ptap at each end of its 40.68 um of
  Activ only, and 1.5 um of its middle lay more than 20 um from both. The kit's deck takes an
  N+Activ shape as tied when any part of it is in reach, and passed it. A ptap strip now runs along
  the device's whole length, as the ntap strips do along the long PMOS, which makes the op-amp 2.2
  um taller (109.62 um) and the macro too. Both rules were checked on every leaf and on the macro
  with a script run by hand outside the repository (M1.e with the run measured along the wide
  part, LU.b as a Euclidean 20 um from ptap), which finds neither now.

- DAC, floorplan. The 168 groups stand in 6 columns of 28, with a ptap strip between columns so
  that no point is more than 16.5 um from a tie. Each segment's four groups sit at mirrored places
  about the centre, the stacks and binary bits in the middle columns, and every other reference,
  fixed and cascode-bias group has its partner mirrored through the centre. Dummy rows above and
  below, three upright dummies down each side and an outer ptap ring close the array. A channel
  of one Metal2 track per sink net lies above it, with the switch row on the right (the 40 trim
  lines run straight up to the top edge) and the reference copy, cascodes and kick devices on the
  left. The cell is 217.7 x 158.0 um (34,385 um2) and extracts as 240 devices and 762 coupling
  capacitors (`signoff extract signoff/wastro_dac.toml wastro_trim_dac`).
- DAC, DRC. A lone 0.31 um Metal2 pad in each via stack from a gate strip to its column's vbn
  riser was 0.096 um2, under the 0.144 um2 minimum (M2.d, 160 errors), and is now 0.4 um. The
  ntap strips of MKICKSENSE and MBUC sat 0.8 um apart in one row, closer than the nBuLay spacing
  (NBL.b) and with a tap stub 0.04 um from a drain stub (M1.b). The row now leaves 2 um between
  two tapped devices.
- DAC, extraction and timing. With capacitance-only extraction the dac_trim figures of the
  extracted DAC equal those of its schematic to every printed digit (tt, no mismatch). Before the
  chopper, level shifter and detector were drawn, one model run and one slow_cold start-up run
  were timed with the drawn DAC in the whole circuit (`signoff sim signoff/wastro.toml model
  --corner tt --samples 0 -j 1` and `... startup --corner slow_cold --samples 0 -j 4`). The model
  run took 59 s against 27 to 33 s with the finger schematic, and a mismatch sample about 64 s.
  The four start-up runs took 16.8 minutes together, the longest (100 us ramp, -40 C) 5.6 minutes
  against 5.3 before, because the DAC's groups are quiet in a transient. The model bench is the
  one that grows, by about half an hour of run time for its 63 runs.

- Chopper. The four switches stand in two rows, the vbe pair (MX1, MY1) above the vbe5 pair (MX5,
  MY5), each row a mirror image about the vertical centre line, so that the X pair mirrors the Y
  pair. vbe and vbe5 leave on Metal3 drops of equal length that each cross the other's drain strap
  once, for 1.22 and 1.20 fF of wiring to everything else and 0.42 fF between them. sx and sxb run
  up the outer sides, away from the outputs. The cell is 13.1 x 9.5 um. vdda connects to nothing
  in the chopper and has its own labelled pad, which LVS accepts as a port.
- Chopper, LVS and DRC. The first script labelled sxb on sx's line, and LVS reported the two ports
  shorted; each gate net is now labelled on its own line. Metal2 via pads of 0.31 um at the gates
  and taps were under the 0.144 um2 minimum (M2.d, 8 errors) and the ThickGateOx box came 0.2 um
  from the bottom ptap strip's Activ (TGO.b, 0.27 um needed). The pads were enlarged and the box
  moved.
- Chopper, extraction. chopper_op gives the same dVBE error on the extracted chopper as on its
  schematic to four digits, -0.35 to +0.21 % over the nine runs (`signoff run
  signoff/wastro_chopper.toml`), because the bench solves operating points.

- Level shifter. One row cell of 10.34 x 19.34 um (200 um2) with the vdda ntap rail at the bottom,
  the hv PMOS row, eight Metal2 tracks (hold runs across the whole cell on one of them), the hv NMOS
  row, the vss ptap rail, the lv inverter in its own vddd well outside the thick oxide, and the
  vddd ntap rail on top. Rails run the full width, so that 27 cells abut in a row; a row of three
  abutted cells and a mirrored fourth passed the kit's DRC decks. The first track order shorted
  nodeb and hold on Metal1, where wires from the two rows landed at the same x. The device
  orientations and the track order were changed, and the script now stops when the metal of two
  nets touches. The PCells' own pSD left 0.04 um gaps between PMOS devices 0.4 um apart (pSD.b),
  which are filled.
- vddd detector. Its pull-up chain of four l=100u devices is now sixteen w=0.3u l=25u devices in
  series, in the schematic and the layout alike, one device a row, rows paired on shared ntap
  strips so that every part lies within about 1 um of a well tie. The first drawing stacked the
  small devices above the chain on 1 um pitches and took 2,023 um2; beside the chain on 0.6 um
  pitches it takes 1,605 um2 (53.32 x 30.10 um). With 27 shifters the control blocks take about
  7,000 um2 against the 6,000 of the area budget. On the schematic the fold moves the trip point
  by less than 1 mV at ss (1.0234 V unfolded, 1.0225 V folded, a deck run by hand with one shifter
  and 200 fF on hold), and the drawn detector trips about 15 mV higher, because the extracted
  sense net carries 17.8 fF of wiring.
- Level shifter and detector, start-up. control_startup on the extracted cells at slow_cold: 4.66
  and 5.81 us for 1 us ramps at -40 and 125 C, 0 for 100 us ramps (`signoff sim
  signoff/wastro_control.toml control_startup --corner slow_cold`).

Whole circuit
-------------

- The trim bench's first form computed the reading in bench sources inside the DC sweep. Their
  expressions overflowed in early Newton iterations. The reading is now computed from the sweep's
  vectors after the run.
- Every code change of the trim sweep then needed gmin stepping, and all 512 codes took 5 to 11
  minutes a run. A sweep that moved the code source without changing a line needed none, and a
  stand-in load in place of the array changed nothing, which left the DAC. Its switches opened
  the path of an idle source, whose drain fell to 0 V and had to come back at the next code. The
  DAC now steers each idle source into a dump node, held at the voltage of the summing node by a
  copy of the output cascode, so no source drain moves with the code. The sweep converges at every
  point and takes about 5 s. The price is 0.7 uA at code 256 (every source always runs), and the
  DAC takes the complement lines segb and binb from the level shifters.
- The first whole-circuit transients stopped at a clock edge with a 6e-21 s timestep, the solver
  naming an npn13G2 of the bias core. Split runs found it only where vddd-domain devices of the
  vdda blocks (level-shifter inputs, the vddd detector) were simulated with the logic against a
  1 Ohm vdda source with no decoupling. Neither self-heating off, the trapezoidal method, nor
  looser tolerances cured it. Every bench now feeds vdda and vddd through 1 Ohm with 100 pF of
  rail decoupling, and drives clk, rst_n and step with 0.2 ns edges through 100 Ohm. With both, the
  sensor run at tt passes every edge. Every simulation also runs with gmin = 1e-12 and
  rshunt = 1e12 (3 pA at 3.3 V), which removed the singular-matrix warnings of the array's dummy
  npn13G2, whose terminals all sit on vss.
- In the signoff run at commit 3d71013, two of the twelve startup runs (tt and fast_hot, -40 C,
  1 us ramp) stopped 0.27 us after the ramp with the same 1e-20 s timestep in the bias core's
  npn13G2. Self-heating off and the trapezoidal method stopped at the same place or earlier. A
  step limit of 5 ns carried the tt run through (settle_us 4.2), so the startup bench limits the
  step to ramp/200, at most 10 ns.
- The supply bench first ran the logic at 50 MHz with a step strobe every 2 us. The run had not
  finished 8 us after 25 minutes, and was stopped. At 5 MHz with strobes it stopped at the third
  state change with the 6e-21 s timestep in an npn13G2 of the array. The bench now clocks one state
  per 2 us period with step held high, as the sensor bench does. The vdda current follows the state
  rate, not the clock, and the vddd current beside it is the figure at 0.5 MHz.
- The series-resistor correction of the NF term (S1 of the design review) scales with the unit
  current, so it holds at code 175 and moves with the trim code. At tt the dVBE error is +1.1 %
  at k = 0.52 and -2.1 % at k = 1.92 (27 C). The trim script predicts this term from the reading
  constants, so the trimmed reading at 27 C is unaffected, but the slope of dVBE with temperature
  changes with the code a part is trimmed to. Its share of the inaccuracy must be carried by the
  model.

- The cause of the 'timestep too small' stops (L4 of the design review) was narrowed down on one
  reproducing run: the startup deck at tt, -40 C, 1 us ramp, with a 10 ns step limit, which stops
  at 1.267 us in an npn13G2 of the bias core (schematic). Each variant below is that run with one
  change, run by hand with plain ngspice on a copy of the kit's npn13G2 card.

  ============================================================  =====================
  change                                                        result
  ============================================================  =====================
  none                                                          stops at 1.267 us
  selft = 0 on every npn13G2                                    stops at 1.267 us
  method = trap                                                 stops at 0.358 us
  trtol = 50                                                    stops at 0.357 us
  itl4 = 100                                                    stops at 1.267 us
  ikp of the card 1e-4 in place of 0                            stops at 1.267 us
  Csub of the substrate network removed                         stops at 1.267 us
  quasi-saturation off (rci = 0, qco = 0)                       stops at 0.707 us
  xtf = 0 and avc1 = 0                                          stops at 1.267 us
  tf, tr and qco = 0 (no diffusion charge)                      stops at 1.267 us
  cje = 0                                                       stops at 0.705 us
  fc = 0.95                                                     stops at 1.267 us
  cjc = 0 and cbco = 0                                          stops at 1.267 us
  cjcp = 0 and cjep = 0                                         stops at 0.706 us
  every depletion and overlap charge 0                          runs to the end
  every charge 0                                                runs to the end
  a Gummel-Poon card in place of the VBIC card                  runs to the end
  maxord = 1 (backward Euler)                                   runs to the end
  ============================================================  =====================

  The stop comes from the charge terms of ngspice's VBIC device under second-order gear
  integration. No single junction charge causes it, and neither self-heating, the substrate
  network, quasi-saturation nor any of the tolerances does. The node voltages and the device
  current are smooth up to the stop (the bias core's npn13G2 carries 2 uA there), so it is a
  failure of the integration, not of the circuit. Larger steps bring it earlier, which is why the
  rail decoupling, the 0.2 ns edges and the step limits have helped, and the benches keep those.
  With the array and the loop extracted, the startup run at tt, -40 C, 100 us ramp stopped at 61 us
  in the bias core even with the 10 ns limit, so the startup bench now integrates with backward
  Euler (maxord = 1). At slow_cold with the 100 us ramp that took 5.3 minutes to the new stop time,
  where gear took 5.0 minutes to the old, 15 us later one. Backward Euler damps ringing a little
  more than gear, which matters little with a loop of 84 deg phase margin and steps of 10 ns or
  less against a 0.6 MHz crossover. The sensor and supply benches, which run from an operating point
  with the clock running, stay on gear.
- The startup bench took 10 to 20 of the CI minutes (L3). It now stops 25 us after vdda reaches
  3.0 V instead of 40 us after the ramp, which takes 26 us in place of 41 us off each 1 us ramp and
  about 20 % off each 100 us ramp. A step limit that grows with the ramp was tried at slow_cold,
  -40 C, 100 us ramp: 500 ns stopped at 38 us in a logic gate and 20 ns stopped at 74 us in the bias
  core, both with the fault above, while 50 ns ran through in 1.7 minutes. One pass is no margin,
  so the limit stays at ramp/200, 10 ns at most, now with backward Euler (above).
- With the array extracted and the loop still schematic, one mismatch sample of dem_op (tt, sample 12)
  lost its operating point. The first Newton pass reached the npn13G2 self-heating limiter with a
  NaN ('The temperature limiting function received NaN'), and no gmin or source step recovered from
  it. In a second run with a .nodeset on vbp and vbpc, sample 25 failed the same way. The same deck
  of sample 25 with `noopiter`, which starts every operating point by gmin stepping, converged in
  all six states. Every simulation of signoff/wastro.toml now runs with it, and the .nodeset was
  dropped.

- The one-point trim predicted VBE and dVBE at the new code from the reading at code 175 (L2 of the
  design review). Far from 175 the prediction misses the DAC's own curvature and its mismatch, and
  the reading after trim was off by up to 0.153 C at 27 C (trim27 bench, slow_cold, 10 mismatch
  samples, schematic, `signoff sim signoff/wastro.toml trim27 --corner slow_cold --at temp=27`),
  where half a step is 0.035 C. Production now takes a second reading at the code that the first
  one picks and trims again from it (wastro.trim.code_from_readings). The same run gave -0.023 to
  +0.017 C. The sensor bench trims the same way, with two transient readings at 27 C, and the
  project's row trim_residual holds the trim27 figure to 0.045 C at every corner.

Noise and supply rejection
--------------------------

- The first noise runs summed ngspice's integrated noise of each device, and the devices added up
  to 1.9 V against a circuit total of 44 uV. ngspice gives every OSDI device (the PSP MOS and the
  r3_cmc resistors) a wrong device total, 0.84 V for one unit source, while the device's own noise
  sources (flicker, channel, gate, junction and resistor terms) are right and add up to the
  circuit's total within 1e-9. benches/noise.py keeps only the sources and stops when their sum
  misses the total by more than 0.1 %.
- KLU gives wrong .noise results, so the noise bench selects Sparse 1.3. The poly resistors make
  noise there: the body thermal noise of the rsil and rppd strips is 14.8 uV of the 44.8 uV on vbe
  at tt, 27 C (`signoff sim signoff/wastro.toml noise --corner tt`, DAC drawn, chopper schematic).
- The reading's noise is found from a bench source that weights vbe and dVBE by the reading's own
  slopes (about -280 and +4,160 C/V at 27 C), so that the correlation of the two outputs is kept.
  Each state's white noise is integrated to 1 GHz, because the ADC's sample takes the whole band,
  and is independent from state to state. The flicker of the array and the chopper is left out,
  because the rotation cancels it as it cancels unit and side mismatch. The flicker of the loop,
  the op-amp and the DAC reference moves every unit together and is counted whole. Its level is
  taken from a separate run below 100 Hz and extended as 1/f.
- A first count of trim rotations that kept the whole 1 Hz to 1 GHz flicker found no count that
  held 0.005 C, because that flicker alone was 3.5 mC rms. An average over N rotations removes the
  flicker above half its rate, so the count now keeps the flicker from 1 Hz to 1/(2 N 12 us) only.
- The supply-rejection bench first drove the control lines from fixed sources, as dem_op did. A
  level shifter's output follows vdda, so benches/control_lines.spice now makes every line a copy
  of vdda or of 0 V through its 1 kOhm. A high line now sits at vdda, a few uV below the source,
  in every bench that includes the file.
- The row psrr_dvbe was first written with 40 dB. slow_cold gave 39.5 dB at 10 MHz (tt 40.5 dB,
  fast_hot 41.9 dB), where the rejection of dVBE is lowest, with 110 dB at 1 kHz. The datasheet
  claims 35 dB.

Sign-off run with the drawn DAC and chopper
-------------------------------------------

- The first whole `signoff run signoff/wastro.toml` with the DAC and the chopper drawn (-j 5,
  beside the control configuration on 3 cores) failed one model run: at fast_hot, mismatch sample
  1, the agreement deck found no operating point at -25 C in DEM state 4 (gmin stepping, source
  stepping and the transient operating point all failed), after states 0 to 3 had passed. Each
  agreement sweep jumped from -25 to 100 C in one step. It now starts at 100 C and steps down by
  12.5 K, which ran through that sample (`signoff sim signoff/wastro.toml model --corner fast_hot
  --samples 2`, agreement 0.035 C) and adds about 3 s a run.
- That run took 50 minutes for 237 run-minutes: model 71.6, start-up 61.2, sensor 61.0, trim27
  15.8, noise 8.8 and dem_op 8.6, and wastro_control took 69.6 run-minutes more. Run one after
  another on 8 cores, the configurations would exceed the 45 minutes of CI, so `make signoff`
  runs them side by side.
- A start-up step limit of 50 ns for the 100 us ramps (ramp/200, at most 50 ns, against 10 ns)
  was tried to shorten the start-up benches, with backward Euler. tt and fast_hot at -40 C
  stopped at 61 and 50 us with a 6e-20 s timestep (L4), so the limit stays at 10 ns.
- No wire load of spice/wastro.spice lies inside a leaf drawn here. Every estimate there is a run
  between blocks (vbu, vbuc, vbe, vbe5, the unit, side, trim and hold lines), and stays until the
  macro is assembled.

Macro
-----

layout/wastro_macro.py assembles the macro from the eight leaves' GDS and the routed logic's GDS
(build/flow). It copies each leaf with its own cell tree, places it, and draws every net between
blocks as straps on named tracks: Metal4 runs only vertically and Metal5 only horizontally, so two
nets can meet only at a via that the script places, and Metal3 and below serve only as stubs at the
leaves' pins. Before it writes the GDS the script checks its own straps: straps of two nets must
keep the guard space, and a strap may touch a leaf's shape only at the pin it lands on. The
floorplan puts the logic in the top left corner with its inputs pinned on the top edge and the 20
trim shifters in one abutted row to its right. Under the logic sit the vddd detector and the 7 DEM
shifters in a row of their own, then the op-amp and the bias core (both mirrored, so their pins
face the DAC). The trim DAC lies under the trim shifters with a jog channel between them, the unit
and side lines and the spines of vbp and vbpc run down a channel between the op-amp and the DAC,
and the chopper, array and start-up stand along the bottom edge, where vbe, vbe5 and vss_sense
leave. vss, vdda and vddd run as TopMetal1 trunks over the right edge of the DAC, and the logic's
own TopMetal2 stripes are carried over to them. The LEF abstract comes from Magic's ``lef write
-hide`` with the script's boundary (layout/wastro_macro_lef.tcl).

- Leaf cells, names (Q2). The first read stopped at the op-amp: the array's GDS and the loop's GDS
  both held cells called pmosHV, ntap1 and ptap1 with other geometry, because the two scripts kept
  KLayout's PCell names. The array and loop scripts now make each PCell variant static under a
  name of their own (wastro_array_pmosHV_0, wastro_opamp_nmosHV_2), as the later leaf scripts do,
  and the macro's reader stops on any cell name that is taken already. tests/test_macro_reader.py
  reads two leaves through the reader and compares each placed leaf's shape count on every layer
  with its own file's, and checks that two leaves with one name stop the macro.
- Emitters and vss_sense (Q1). The array's emitter bar is strapped to the vss strap under the
  array, and vss_sense leaves it through an rppd of w = 1 um and l = 3.6 um (995 Ohm at tt), drawn
  and in spice/wastro.spice alike. The top level ties the array's e port to vss, so LVS sees vss and
  vss_sense as two nets joined by a device.
- DRC, first run. Only two kinds of error: the Metal2 to Metal4 pads in the middle of a via stack
  were 0.29 x 0.29 um, under the 0.144 um2 minimum area (M2.d, M3.d, M4.d, 70 errors), and the pin
  boxes on the logic's 0.2 um pins were 0.3 um wide (Pin.f_M2). Middle pads are now 0.5 x 0.29 um,
  and a top-edge pin takes the logic's own pin box.
- LVS, first run. signoff refuses the estimated wire loads of spice/wastro.spice as ideal elements.
  The macro's LVS reference is build/lvs/wastro.spice, the same file without the cparasitic lines
  (make macro), because the drawn macro holds the real wiring. With it, the whole macro matches,
  standard cells included, at the first try.
- LEF, first run. The pins on the top edge were off their metal because of the 0.3 um pin boxes
  above. Magic sized the abstract from the shapes (origin at 0.49 um), so the script now writes the
  boundary (build/gds/wastro.size) and the LEF script sets it as the cell's fixed box.
- Wire loads. ``make wire-loads`` extracts the macro and the leaves and compares each wire load of
  spice/wastro.spice with the macro's capacitance on that net less what the leaves' own extractions
  hold (scripts/wire_loads.py). Against the first floorplan, 61 of 86 estimates were off by more
  than a factor of two: the logic-to-shifter lines carried 20 to 96 fF against 10 fF (the logic's
  own output wiring is part of the run), the unit and side lines 42 to 71 fF against 25 fF, the
  binary trim lines and the last segments 3 to 15 fF against 30 fF, vbu and vbuc 18 and 19 fF
  against 60 fF, vbe and vbe5 0.2 fF against 60 fF (the chopper sits on the bottom edge), and hold
  12 fF against 200 fF. vbp, vbpc, loop_a, loop_b and the four taps now run between blocks and had
  no load. Every load, old and new, holds the figure extracted from the macro as now drawn (94
  loads, from 0.2 fF on vbe to 81 fF on the unit line ux1), and the comparison finds none off.
- Area. The first floorplan, with all 27 shifters in one row right of the logic, was 414 x 332.52
  um (0.138 mm2), 15 % over the 0.10 to 0.12 mm2 of the plan. The row set the width (logic, fan and
  27 shifters, 393 um). Moving the supply trunks over the DAC's right edge gave 399 um. The final
  floorplan puts the 7 DEM shifters beside the detector under the logic, where the left column had
  room, with their jog tracks in the detector's height, so the trim row is 20 shifters long and the
  DAC moves left against the channel beside the op-amp: 356.48 x 334.685 um (0.119 mm2). The left
  column (logic, DEM row, op-amp and bias core) now sets the height. DRC and LVS passed on all
  three floorplans.
- Layout fault. tests/faults/macro_chopper_gates_exchanged.patch exchanges the chopper's two gate
  straps in the script. Every strap stays clean and the script writes the GDS, and lvs fails
  (``signoff run signoff/wastro_macro.toml --only faults``, 57 s).

CI time with the macro
----------------------

The macro step adds the macro's configuration (DRC, LVS, extraction, one supply run of the whole
extracted macro and its fault, about 6 minutes on one or two cores) and the extracted routed logic
in every whole-circuit bench, which made one supply run 6 min 47 s against 4 min 25 s.

- control_startup was counted at about 10 minutes a run against 4.3 for startup. Run side by side
  at slow_cold with 1 us ramps, the two benches took the same time (8.1 and 9.4 minutes of ngspice
  against 8.3 and 8.4) and the same number of steps, three quarters of them at the 5 ns limit.
  scripts/bench_times.py counts a run from the moment signoff writes its folder, which happens for
  every run of a row at once, to its last file, so a queued run is counted while it waits: a
  two-run `signoff sim` on one core was counted at 35.3 run-minutes for 17.5 minutes of ngspice.
  The wall minutes of each bench and the CI total are true times, and the run minutes are an
  upper bound.
- A 1 us start-up run takes about 20,600 Newton iterations, 73 % of its time in device evaluation
  and 20 % in the Sparse 1.3 factor and solve (hand runs with rusage on copies of a run folder).
  The transient now runs on KLU: 413 s became 348 s at slow_cold, -40 C, with settle_us 4.3901
  against 4.3884 us, and at tt, -40 C with a 100 us ramp about 660 s became 570 s, settled in both.
  The running operating point stays on Sparse 1.3, because with KLU it ended with every node NaN
  after the npn13G2 self-heating limiter received a NaN (slow_cold, -40 C). The control_startup
  bench includes the same deck.
- Saving only the three vectors that the figure needs, and starting the transient with uic (its
  operating point is then the unpowered circuit), changed neither the iterations nor the waveform
  and saved no time beyond the machine's noise. Neither was kept.
- A model run at tt takes about 2 minutes, 84 s of it in the fit deck. In each temperature sweep
  about 80 % of the time is two operating points found by gmin stepping, the first point and one
  fallback between -40 and -7 C. Sweeping the DEM states inside each temperature made every state
  change fall back to gmin stepping (fit deck 8.6 minutes, same figures), sweeping from 125 C down
  kept both fallbacks, and itl2 = 200 made a sweep slower. The model bench is unchanged.

- The clean-clone CI run of commit 1d39878 (empty HOME, system folders on PATH) shared the machine
  with crossing runs on two to three cores and ran at a load of 15 to 19 on 8 cores. It ended
  SIGNOFF PASS on wastro_array, wastro_chopper, wastro_dac, wastro_loop and wastro_macro (the macro's
  row 16.78 uA, its fault caught), but wastro and wastro_control failed: two sensor runs and four
  100 us control_startup runs passed signoff's 30-minute time-out, and those rows had no value.
  The whole-circuit transients (sensor, startup, control_startup) now allow 60 minutes. CI was not
  run again after that change, and its wall time at the macro step is not measured.
- The CI run after that change (commit 35b68f8) passed every configuration, in 5122 s: over the
  45-minute aim and the 60-minute bound. Each bench was then timed on its own on this machine
  (/usr/bin/time, user seconds): one sensor run (tt, -40 C: three 18.2 us transients of the whole
  macro) 1396 s; a model run 113 s (three runs at slow_cold in 339 s); startup at tt, -40 C, 100 us
  ramp 626 s and control_startup at the same point 563 s; trim27 88 s; dem_op 33 s; chopper_op 37 s;
  dac_trim 19 s; the loop's DRC 29 s. Over all rows that is about 560 CPU minutes, 70 minutes of the
  8 cores before any run waits. signoff also starts a configuration's runs in the order of its rows,
  8 at a time, and the sensor rows follow the dem_op, model, loop, startup, supply and trim rows: in
  the run of 1d39878 the sensor runs started 62 minutes into wastro's spec check, and their three
  serial readings made the tail.
- Work that repeats was taken out (commit 7e3c448):

  - control_startup simulated the start-up of the same macro as startup, with the other leaves from
    their schematics. signoff/wastro_control.toml now lists every leaf and the routed logic with their
    layouts (DRC, LVS and extraction pass on all nine in 27 s), both rows run benches/startup.py on
    benches/startup.sp, and the two configurations simulate each point once: under `make signoff`,
    benches/simulate.run_shared keys a deck by its text with every included file in place (the
    kit's cards, the header, the extracted cells) and the ngspice start-up file, and a second run of
    the same key copies the first one's log and data. At fast_hot, 125 C, 1 us ramp, the startup run
    took 386 s and the control_startup run beside it 14 s, both 5.2566 us. The extracted netlists and
    headers of the two configurations were compared line by line and are equal.
  - The sensor trims at 27 C in each of its two reading temperatures with the same two decks. The
    decks now set their own temperature and leave the header's .temp line out, so both temperatures
    of a corner share their 27 C readings; a reading checks that ngspice ran at its temperature. A
    27 C deck written so gave the same output, bit for bit, as the deck with the header's .temp line
    (slow_cold, 0.4 us). Two synchroniser pulses during reset also carried the sequencer to its first
    state at 0.6 us instead of 5 us, so that each run stopped at 12.8 us against 18.2 us (3874 time
    points against 4993): tt at -40 and 125 C took 1574 CPU seconds for the pair against 1396 s for
    -40 C alone, and read -0.0809 C at -40 C as before. That timing was taken back after the CI run
    below.
  - Each filler of the routed logic holds a floating poly strip, which extraction gives as a node of
    its own with its coupling capacitors and a 1e15 Ohm resistor. The routed block had 544. A supply
    run on a copy of its CI folder took 245 s, 201 s with the strips tied to vss and 186 s with every
    coupling capacitor of the logic also lumped to ground, all three 16.864 uA. The flow placed the
    widest fillers first (sg13g2_fill_8, then 4, 2, 1): 200 strips, the same cell netlist, 9.33 ns of
    setup slack, no route violation, and the macro passed DRC, LVS and LEF with it. It was taken back
    after the CI run below.
  - `make signoff` runs the four block configurations at nice 10, since their runs each take under a
    minute of CPU and wait well within their time-outs.

- The clean-clone CI run of 7e3c448 took 3991 s and failed: the sensor's reading at -40 C, at tt
  and at slow_cold, stopped at 2.6 us, the first clock edge after the rotation's first state, with
  a 6.25e-21 s timestep in the bias core's npn13G2 (x32), the L4 fault of the design review. The 27 C
  readings and the 125 C readings passed, every other configuration ended SIGNOFF PASS, control_startup
  took 38.4 wall minutes for its 12 points and wastro's startup rows 1.2 run-minutes in all (copies).
  The same tt, -40 C reading had passed by hand on the routed block with 544 fillers, so the stop
  follows small changes of the netlist and of the time steps before the edge. Backward Euler
  (maxord = 1), the cure that the L4 table found and that the startup bench uses, was tried on all six
  sensor points with the 200 strips: the fast_hot reading at 27 C stopped at 2.6 us with the same
  fault, and the tt and slow_cold readings ran more slowly than with gear. With gear and the 544
  fillers back (the routed block equal to that of the CI run of 35b68f8 in DEF, netlist and layout)
  and the new timing, the six points ran again by hand, and the slow_cold reading at -40 C stopped at
  2.6 us with the same fault. The stop follows the timing of the first states after reset, so the
  sensor keeps its clock and reset of the CI run of 35b68f8 (first state at 5 us, stop at 18.2 us),
  with which all six points passed there; its decks differ from those only by the header's .temp
  line, which gives the same output.
- In that run the DRC of each block configuration took 13 to 14 minutes at the start, eight KLayout
  threads each beside the model runs, and the sensor rows started 42.5 minutes in. `make signoff` now
  starts wastro and wastro_control (all 12 start-up points at once, -j 12) first, and the macro's and
  the four blocks' configurations when wastro_control has ended, at nice 10, where the sensor's three
  readings in a row leave cores idle.
- The clean-clone CI run of 5a29bcf ended SIGNOFF PASS on all seven configurations with the five
  faults caught, in 4214 s: 70 minutes, against 5122 s for 35b68f8, still over the 60 minutes that
  the project allows itself and the 45 it aims at. Its timeline (run folders' times from the start):
  build and unit tests 2 minutes; wastro_control's 12 start-up points ended at 32.6 minutes and
  wastro's startup rows then copied them (0.1 run-minutes in all); the block and macro configurations
  ran from 32.6 to 48 minutes; wastro's model runs went from 6 to 43 minutes, and the sensor rows
  started at 43.6 minutes and ended at 67.9 (three readings of 7.5 to 8 minutes in a row); the faults
  took the rest. Per bench (wall minutes): model 52.7, control_startup 30.6, sensor 24.5, trim27 12.4,
  macro_supply 11.0, chopper_op 9.7, noise 8.3, dac_trim 7.3, dem_op 6.0.
- What bounds it: signoff starts wastro's runs in the order of its locked rows, so the 39 dem_op runs,
  the 60 model runs (about 1.9 CPU minutes each) and the start-up points (about 90 CPU minutes, now
  once for both configurations) must have run before the sensor rows start, and each sensor run then
  needs three whole-macro transients in a row, about 22 minutes. With 8 cores that is 28 minutes of
  CPU before the sensor at the least, and 43.6 in this run, where 20 processes shared the cores. A CI
  within 45 minutes needs the model runs or the sensor's readings to cost much less: the model's cold
  operating points and its fallback below -30 C (above), and a sensor timing that does not meet the
  L4 fault at its first state changes. Neither was found in this step.

- Tried on the model bench and not kept. A model run has 17 cold operating points (the code sweep,
  10 fit sweeps, 6 agreement sweeps) of about 450 Newton iterations each, and every fit sweep falls
  back to gmin stepping once more on its first step up from -40 C. Any step from, into or below -30 C
  fails over to gmin stepping, 1 K from -40 C too, while -30 to -29 C continues in 33 iterations.
  The first two points of one sweep took 996 iterations as they stand; without noopiter the sweep
  took as long; nodesets of all 409 top-level nodes at the -40 C solution gave 738; gminfactor 2, 3,
  5, 30, 100 and 1000 gave 671, 786, 1058, 1275, 1527 and 1476; gminsteps 0, 5 and 10 (source or
  classic gmin stepping) over 4700. Sweeping from 27 or -29 C upward needs one fallback less, but the
  -40 C point then costs its own cold start. gminfactor = 2 was not tried on the whole bench.

Crossing runs
-------------

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow. `make crossings` runs every case, one make target a case, through
`signoff sim benches/crossings/crossings.toml` in build/crossings/CASE/, and keeps each command,
log and wall time there. benches/crossings/crossings.toml holds the three locked corners and five
crossing corners: slow_fast_passives (ss, 3.0 V, -40 C, vddd 1.08 V, res, cap and hbt bcs),
fast_slow_passives (ff, 3.6 V, 125 C, vddd 1.32 V, wcs), fast_hot_low (ff, 3.0 V, 125 C, vddd
1.08 V, bcs), shifter_slow (ss, 3.6 V, -40 C, vddd 1.08 V, wcs) and shifter_fast (ff, 3.0 V, 125 C,
vddd 1.32 V, bcs). Every run is schematic, nominal and without mismatch, except the N4 run, which
came after the level shifter and the detector were drawn and runs their extracted layouts with 30
mismatch samples. Most runs used the
circuit before the DAC's unit copy was split in halves and the rppd went to 5.22 um. The trim runs
of the first case and the 50 us dips had the split DAC, and the R4 runs the final schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 16 40 12 8

   * - case
     - make target
     - figures
     - result
     - wall
   * - passives against transistors, fast and hot at low supply
     - crossings-corners
     - dvbe_error 0.230, -0.256 and 0.344 % (slow_fast_passives, fast_slow_passives, fast_hot_low);
       phase margin 86.0, 85.7 and 86.5 deg (crossover 0.76, 0.64 and 0.73 MHz); trim step at 27 C
       0.053, 0.055 and 0.053 C, at the corner's own temperature 0.030, 0.095 and 0.094 C (no
       mismatch); start-up with a 1 us ramp 3.84, 5.82 and 4.69 us; shifters pass, detector trip
       0.973, 0.786 and 0.711 V
     - pass
     - 6.5 min
   * - R1, 50 MHz clock with a step strobe every 2 us, slow_cold
     - crossings-clock
     - settled dVBE of states 1 and 2 is 32.497236 mV in both runs (difference 0.00000 %, limit
       0.02 %); vddd current 7.76 uA at 50 MHz against 0.20 uA at one state per 2 us; vdda current
       8.716 uA in both
     - pass
     - 21 min
   * - R4, vddd -50, 0 and +50 us against vdda, 1 us ramps, tt at -40 and 125 C
     - crossings-sequence
     - dVBE settles 9.30 us (-40 C) and 4.35 us (125 C) after rst_n is released with vddd first or
       together, 0 us with vddd 50 us late; the longest stay of a control line between the rails is
       1.26 ns; detector trip on the 1 us vddd ramp 1.117 V (-40 C) and 0.996 V (125 C), including its
       delay; with vddd late, hold falls only after vddd reaches 1.2 V
     - pass
     - 18 min
   * - R4, 100 us ramps
     - crossings-sequence
     - dVBE is settled when rst_n is released in all six runs (0 us); the longest stay of a control
       line between the rails is 2.98 ns; detector trip 0.697 V (vddd with vdda, -40 C), 0.888 V and
       0.708 V (vddd 50 us late, -40 and 125 C), not found with vddd first or with vddd together at
       125 C
     - pass
     - 5 min
   * - R9, level shifter at shifter_slow and shifter_fast
     - crossings-shifter
     - outputs held at their rails while vddd is absent; rise and fall 0.89 and 1.98 ns (slow), 0.50
       and 2.29 ns (fast); detector trip 1.024 V and 0.707 V on a 20 us vddd ramp
     - pass
     - 2 s
   * - N4, the drawn detector's trip with 30 mismatch samples at shifter_slow
     - crossings-trip
     - drawn level shifter and vddd detector (extracted), the rest schematic: trip at 1.0313 to
       1.0474 V on the 20 us vddd ramp (sigma 4.3 mV), 32.6 mV below 1.08 V at the nearest sample;
       shifter misses 0 in every sample
     - pass
     - 25 s
   * - R10, 1 Ohm shared vss return with a 0 to 5 mA step, three locked corners
     - crossings-ground
     - six-state operating points at 0 and 5 mA: vss moves 5.00 mV, the reading moves +0.00003,
       +0.00003 and +0.00011 C (limit 0.05 C)
     - pass
     - 22 s
   * - R13, self-heating on and off, fast_hot
     - crossings-selfheat
     - dvbe_error 0.340 % with selft on and 0.352 % with it off, so self-heating is -0.012 % of dVBE
       (budget -0.016 %); collector-substrate current 85.3 pA a core device (budget 82 pA)
     - pass
     - 11 s
   * - L1, vdda dip to 1.0 V and to 0 V for 5 us, 1 us return ramp, slow_cold and fast_hot
     - crossings-dip
     - dVBE back within 1 % 3.60 and 4.01 us (slow_cold, to 1.0 and 0 V) and 3.89 and 4.48 us
       (fast_hot) after vdda is back at 3.0 V; 50 us dips of the analog core to 1.5, 2.0 and 2.5 V
       recover in 1.46, 0.09 and 0 us (slow_cold) and 1.95, 0 and 0 us (fast_hot)
     - pass
     - 9 min

- The supply dip does not need a new kick. The DAC's vbn keeps most of its charge through a 5 us dip
  (0.74 to 0.67 V at slow_cold), and the kick re-arms by itself: vbu collapses in the dip, so
  MKICKSENSE conducts and pulls the kick node down with vdda, and MKICK fires on the return. The
  design review expected 26 us from the 1 uA reference alone. The dip runs return to the corner's
  own supply (3.0 V at slow_cold, 3.6 V at fast_hot).
- The vddd detector releases hold at vddd = 1.024 V on a 20 us ramp at ss, -40 C, vdda 3.6 V, which
  is 56 mV below the lowest vddd of 1.08 V (schematic, no mismatch). Drawn, and with 30 mismatch
  samples, it releases at 1.0474 V at the latest, 32.6 mV below 1.08 V. That is outside the 20 mV
  that would have moved the trip point, so the trip point stays.
- In the power-sequencing runs at tt, -40 C, dVBE comes inside 1 % about 5 us after the supplies
  are up, leaves it again near 10 us (31.8 to 34.1 mV) and settles 9.25 us after the release. That
  is inside the 20 us of the row. The cause was not looked into. The start-up cell's kick node,
  which its weak pull-up chain holds low for 7 to 9 us after a 1 us ramp, is the likely source.
- The first R4 run with 100 us ramps integrated with gear and stopped at 46 us (tt, 125 C, vddd with
  vdda) on the npn13G2 timestep fault of the Whole circuit notes. The sequence deck now integrates
  with backward Euler, as the startup bench does, and both ramps were run again with it. The table
  gives those runs.
- A batch deck with .meas lines and a run command in its control block ran the whole transient
  twice. The crossing decks and the supply bench take their measures inside the control block.
- The leakage share of dVBE at 125 C was not isolated by a run. From 85 pA a device and about
  1.3 us of 1-unit-side current it is roughly 0.026 %.

Crossing runs on the extracted macro
------------------------------------

The same cases ran again outside CI on the extracted macro (benches/crossings/crossings_macro.toml,
``make crossings-macro-corners``, ``-sequence``, ``-dip`` and ``-clock``, one run a core), nominal and
without mismatch. A 1 us start-up run of the macro takes about 18 minutes, four times the
schematic's. Decks that instantiate wastro_analog or a single leaf (dem_op, loop, trim, shifter,
dip_core, ground) cannot take the macro and stay on the schematic.

- Start-up with a 1 us ramp at slow_fast_passives, fast_slow_passives and fast_hot_low: 3.87, 6.25
  and 5.09 us (schematic 3.84, 5.82 and 4.69 us), pass.
- R4 with 1 us ramps, vddd 50 us before, with and 50 us after vdda: dVBE settles 3.22, 3.22 and 0 us
  after release at -40 C and 4.67, 4.68 and 0 us at 125 C; detector trip 1.115 and 0.991 V; longest
  stay of a control line between the rails 2.90 ns. Pass (57 minutes).
- R4 with 100 us ramps: five of six runs settled at release (0 us). The run at tt, -40 C with vddd
  and vdda together stopped with 'timestep too small' at 62.28 us (vdda near 2 V) in a
  diode-connected array npn13G2 on yd, the L4 fault, although the deck integrates with backward
  Euler. The schematic passed there. This case is open.
- L1, vdda dips to 1.0 and 0 V: back within 1 % after 3.64 and 3.95 us at slow_cold and 4.05 and
  4.83 us at fast_hot (schematic 3.60, 4.01, 3.89, 4.48 us), pass (46 minutes).
- R1 at slow_cold: the run with one state per 2 us gave 32.465 and 32.517 mV in states 1 and 2
  (0.16 % apart, which the six-state mean cancels), 8.88 uA from vdda and 0.33 uA from vddd. The
  50 MHz run was stopped unfinished after 91 minutes, so the comparison was not made.
- R10, 1 Ohm of shared vss with a 5 mA step, through the new vss_sense rppd: the reading moves
  +0.00004, +0.00004 and +0.00012 C at the three corners on the schematic (``make
  crossings-ground``), and +0.00004, +0.00004 and +0.00007 C in state 0 of the extracted macro
  (a hand deck in the run folder, not a make target).
- N5, found. At tt, -40 C on the circuit of commit 9015f2c, vbpc followed vdda up the ramp with no
  capacitance to vss, so every cascode on it stayed off, and the start-up sense device ended the
  kick at about 2.1 us before the loop carried current. The loop then slid towards its zero-current
  state (supply current 73 to 2.3 uA) while dVBE, a ratio, still read inside 1 %, until the weak
  pull-up chain recharged the kick near 9.5 us and the loop truly started (overshoot +4.9 %, settled
  at 12.3 us). The wire loads of the macro on vbp (65 fF) and vbpc (45 fF), either one alone, hold
  those nodes low enough for the loop to latch while the kick is on: 2.84 us on the schematic and
  3.22 us on the extracted macro, and 9.26 us again with both loads taken out. Start-up thus rests
  on 50 to 100 fF of wiring. A drawn capacitor from vbpc to vss, or a kick that ends on loop current,
  would remove that dependence; neither was built or run.

dVBE error against (kT/q) ln 5
------------------------------

The dvbe_error row (within 0.5 % at -40, 27 and 125 C, untrimmed) was analysed in the plan as out
of reach. The attempts so far:

1. The design as planned, without series resistors: an ideal npn13G2 pair reads +1.22, +2.36 and
   +4.08 % above (kT/q) ln 5 at -40, 27 and 125 C (array bench with a stand-in bias, tt). The
   reverse Early voltage of the card adds 0.4 to 0.7 % to the NF term that the plan counted.
2. rsil and rppd in series with each side (2.43 kOhm and 351 Ohm), vbe tapped above both and vbe5
   between them: +0.023, +0.005 and +0.019 % at tt (dem_op, whole analog core, schematic). The
   array bench with a stand-in bias gave -0.14 to -0.26 % at slow_cold and +0.23 to +0.33 % at
   fast_hot. The row is met on the schematic, and the extracted figure waits for the drawn array.
3. The same correction on the drawn array: the first extraction gave -0.51 % at slow_cold, 125 C,
   from the strip ends and the split unit devices (see Array and chopper). With the DAC's unit copy
   in two halves and the rppd at 5.22 um, dem_op on the extracted array and loop gives -0.35 to
   +0.21 % over the nine runs, and array_op on the extracted array alone -0.20 to +0.37 % (signoff
   sim, and the CI run at commit 9015f2c). The row is met on the extracted array.

Real-number model
-----------------

The model (rtl/wastro_model.sv) takes its parameters from one ngspice deck of the analog core at
the run's corner and sample (benches/model.py). A replica of one unit source on the DAC's gate nets
gives k(code) from a 512-code sweep at 27 C and I_ptat(T). Ten ``dc temp`` sweeps give the six DEM
states at code 175 and states 0 and 1 at codes 0 and 511, at 16 temperatures that leave out -25 and
100 C, where the model is compared with the transistors. The fit takes the DAC by least squares,
each unit's mismatch from the rsil drops of the six states, then the two sides at each
temperature, then the temperature coefficients (benches/model_fit.py).

- With a constant mismatch per unit the fit left 48 uV in the six-state mean of dVBE of a mismatch
  sample, because a unit's error falls from about 1.06 % at -40 C to 0.60 % at 125 C. Each unit now has a second mismatch term that scales as 1/T, and the residual
  is about 4 uV.
- The replica and the six units drift apart with the code in a mismatch sample, so points at code
  175 weigh 30 times more in the side fits. The taps then miss by up to about 100 uV at codes 0 and
  511 (fit_far_code_residual_uv). Parts trim between codes 89 and 284 in the 600 samples of the
  records, where the miss is small.
- The first 200-sample records (``make model-samples-CORNER``) swept temperature in 16.5 K steps.
  Two of the 600 runs failed, tt sample 91 at -40 C and slow_cold sample 111 at -23.5 C: the DC
  sweep lost the operating point of npn13G2 x10 in the bias core, and gmin stepping, source stepping
  and the transient operating point all failed after it. The same decks with 11 K steps ran through,
  so the bench now sweeps in 11 K steps, which costs about 5 s a run. The records in doc/records
  were then made again with the 11 K bench, and all 603 runs finished: worst inaccuracy 0.32 C at
  tt, 0.42 C at slow_cold and 0.52 C at fast_hot, and 89 codes of margin at the least. Whether the
  bias loop has a problem of its own at those samples, beyond the simulator's, was not looked into
  with a transient.
- Icarus 13 cannot override a string-typed parameter, so the parameter file's name is an untyped
  parameter, and it compares names with an if-chain because a case on a string misbehaves.
- The first model defaults were the kit card's NF and a textbook XTI and EG. The logic bench read
  -45.2 C at -40 C and 135.7 C at 125 C and failed its 1 C tolerance at every temperature. The
  defaults are now the fit at tt without mismatch, and the bench reads within 0.26 C.
- A mismatch run forgotten without ``--samples 0`` ran 21 model runs on one core in 7 min, and every
  one failed on a parameter-file bug, which was fixed.
- Model runs by hand with the 16.5 K sweep (signoff sim, one corner each, no mismatch): agreement
  0.0095 C at tt, 0.0116 C at slow_cold and 0.0078 C at fast_hot. The CI run at commit f6f5c07, with
  11 K steps, gave 0.0081, 0.0098 and 0.0067 C. The same bench on three mismatch samples at tt with
  the seed left empty, so that agreement ran on a mismatched part, gave 0.015 to 0.017 C. One
  nominal run takes about 27 s on one core, a mismatch sample about 18 s.
- Planted DAC faults tried on the Python form of the model: the binary lines swapped moved the
  inaccuracy to 1.1 C and k scaled by 0.5 left 3 codes of margin, so neither would be caught. The
  planted fault exchanges the segment switches' gate lines, which leaves the part needing code -92
  at tt.

Logic and flow
--------------

- The flow's first floorplan (a core of about 40 um) stopped in the power grid (PDN-0185), because
  the platform's grid needs about 54 um for its first pair of upper-metal straps. The core is now
  60.48 um square in a 96.00 x 95.76 um die, on the 0.48 x 0.42 um track grid, at 43 % utilisation
  with 116 cells. The routed block then had no violation, and 9.33 ns of setup slack (the 10 ns
  bound on rst_n) and 0.109 ns of hold slack at the fast corner, mostly the 0.1 ns repair margin
  (flow bench, ``signoff sim signoff/wastro.toml flow``, 58 s).
- The flow synthesises the RTL with its own script. Since the macro was assembled, ``make all`` runs
  the flow once into build/flow through the flow bench's entry point, and the transistor netlist
  (build/logic/wastro_logic.spice) is written from its final netlist 6_final.v, clock tree and hold
  buffers included, with the port names that the routed GDS labels (trim[0], VDD). signoff/wastro.toml
  gives wastro_logic the routed 6_final.gds as its layout, so every whole-circuit bench simulates the
  extracted routed block (936 transistors and about 7,300 capacitors), and the reset test reads the
  same 6_final.v. The flow bench's own run in its sign-off folder and the build run gave byte-equal
  6_final.v and 6_final.def, and the same GDS but for its time stamp (``signoff sim
  signoff/wastro.toml flow`` against ``make flow``, compared with diff and with KLayout).
- The flow's pins are constrained (flow/pins.tcl): the inputs and the state outputs on the top
  edge, which is the macro's top edge, and the 27 lines to the level shifters on the right edge,
  where the shifter row begins. The placer orders the pins along each edge, so the macro script
  reads their places from the GDS labels.
- Global placement removed the buffers between trim[4:0] and bin[4:0] and between trim[8] and
  seg[7], so 6_final.v held ``assign bin[0] = trim[0]`` and the layout had two ports on one net,
  which neither the netlist writer nor LVS can take. flow/feedthrough.tcl marks the nets that those
  buffers drive as don't-touch before placement, and the buffers stay. Marking the buffers
  themselves stopped placement (RSZ-3006).
- 6_final.v leaves out cells without signal pins, and the clock tree leaves one inverter whose
  output drives nothing. scripts/logic_spice.py compares the cell counts of 6_final.def with the
  netlist, skips fill cells (no devices), adds any cell with devices on VDD and VSS (none in this
  block), fails on any other difference, and gives an undriven output its own node.
- With the extracted routed block, one supply run (tt) took 6 min 47 s, against 4 min 25 s with the
  same netlist simulated as a schematic; idd_ua was 16.56 uA in both (``signoff sim
  signoff/wastro.toml supply --corner tt``).
- The Icarus build in /usr/bin (12.0) leaves the cell models' delayed clock and reset nets
  undriven, which freezes every flip-flop, and does not compile the model. The benches use the
  Icarus 13 that PATH gives, and dem_reset refuses a compile that leaves outputs stuck.
- Icarus 13 returns 1 from $isunknown on a concatenation of known bits. The testbenches compare
  with !== instead.
- Nine one-line RTL slips were tried against dem_logic by hand, outside the repository, and each was
  caught (23 to 20358 failures, each count holding the 5 reading failures of the first model
  defaults): odd states not inverted, a one-stage synchroniser, a synchronous reset of the output
  registers, >= in the trim decoder, first one clock late, a broken hold, a wrap at 7, rotated
  binary lines and unit_x0_n not inverted. The planted fault is the side register a clock late (136
  failures in the fault check of signoff run --only faults).
