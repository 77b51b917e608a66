Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the
kit's model cards. A second review of the plan and the specification added S1 to S3, reviews of
the landed design added the L and N rows, and reviews of the plans for later steps the P and Q
rows. Each row names the failing case, how bad it is, what the design does about it, and the run
that shows it. Where the run belongs to a later step (corners and crossings, layout, the macro),
the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A DEM state that advances on every clk edge at 50 MHz lasts 20 ns, far below the 45 to 130 ns
       settling constant of vbe against 2 pF, and the switching charge draws 25 to 75 uA from vdda.
     - high
     - The state advances on a clk edge only while step is high. The controller keeps a state for
       2 us or more, and clk stays at 50 MHz.
     - supply bench (sequencer stepping one state per 2 us, clock at 0.5 MHz). R1 crossing run
       (crossings-clock) at slow_cold, two states at 50 MHz with step strobes against one state per
       2 us: settled dVBE agrees to 0.00000 % (limit 0.02 %) (schematic).
   * - R2
     - A reading averaged over the whole rotation picks up the charge moved at each state change and
       the skew between chopper and unit switches, which differs by corner and escapes the trim.
     - high
     - The reading is the mean of the six states, sampled in the last 0.5 us of each.
       unit_x and side_x leave registers on the same clock edge.
     - sensor bench prints rotation_vs_settled_pct beside error_c at every corner. The signoff run
       at commit 3d71013 shows the whole-rotation mean 0.57 to 1.09 % below the mean of the held
       samples, mostly the recovery after each state change, so the two never agree to 0.02 %.
   * - R3
     - A supply that ends at exactly 3.0 V behind any resistance never crosses 3.0 V, so a settle
       time taken from that crossing is void at slow_cold.
     - high
     - t0 = ramp * 3.0 / vdd from the deck's own parameters; settle_us is 0 when dVBE is already
       inside the band at t0.
     - tests/test_settle.py (a 3.0 V supply behind 1 ohm), startup bench at every corner in CI
       (slow_cold, 100 us ramp: t0 = 100 us, settle_us = 0).
   * - R4
     - With vdda up and vddd absent, cross-coupled level shifters settle by their own mismatch and
       most patterns give no 1:5 split.
     - high
     - A vddd detector holds every shifter with out low. The two lines that must start high
       (unit_x[0], side_x) are fed inverted from the logic, so the lines show DEM state 0 and trim
       code 0 until vddd is up.
     - R4 crossing run (crossings-sequence): every control line stays at a rail but for edges of
       1.3 ns at most, and dVBE settles 0 to 9.3 us after rst_n is released (schematic).
   * - R5
     - The phase_margin row asks for an extracted figure, and the first plan drew only the array.
     - medium
     - The bias loop is the second drawn block. Until then the row's extracted item stays pending.
     - loop bench on the extracted op-amp, bias core and start-up (signoff/wastro_loop.toml,
       loop_phase_margin): 83.8 to 85.0 deg over the nine runs.
   * - R6
     - The drawn array needs its own locked limits file, or its analog configuration clashes with
       the models configuration on kind.
     - high
     - The array's limits file is written before the drawing step.
     - signoff/wastro_array.toml and signoff/wastro_loop.toml each include their own locked limits
       file; `signoff validate` and `signoff lock` pass on both.
   * - R7
     - An 8-bit binary DAC has a 0.08 C step at the low end and about 0.21 C at the 63 to 64 carry.
     - medium
     - 9 bits, k = 0.52 + code/365, upper four bits decoded into 15 unary segments, lower five
       binary.
     - trim bench (trim_step row), all 512 codes at every corner over 10 samples: 0.056 to 0.071 C
       in the signoff run at commit 3d71013 (schematic).
   * - R8
     - The DAC's matched gate area on vbp would slow the loop to the edge of the start-up limit.
     - medium
     - The DAC mirrors vbp once into its own reference device.
     - startup bench at slow_cold, 1 us ramp, with the whole DAC: 4.9 us at -40 C and 6.0 us at
       125 C (schematic).
   * - R9
     - The level shifter's worst case (ss, -40 C, vddd 1.08 V against vdda 3.6 V) is in no
       locked corner.
     - medium
     - The shifter is sized with twice the current margin at that crossing.
     - R9 crossing run (crossings-shifter): outputs held while vddd is absent, toggles within 2.3 ns,
       hold released at vddd = 1.024 V at the slow crossing (schematic).
   * - R10
     - A ground offset between macro and ADC that moves with processor load after trim gives up to
       1.9 C at 125 C.
     - medium
     - The current-free pin vss_sense taps the emitters' common node, and the ADC converts vbe
       against it.
     - R10 crossing run (crossings-ground), six-state operating points at 0 and 5 mA through
       1 ohm: the reading moves 0.0001 C at most (schematic).
   * - R11
     - The first CI budget left out faults, build and layout checks, and a model bench with
       whole-circuit transients per sample would take about 47 minutes.
     - medium
     - Start-up runs stop 25 us after vdda reaches 3.0 V (40 us after the ramp until L3), sensor runs
       start from an operating point, model samples use block operating points only.
     - CI prints each bench's wall time (scripts/bench_times.py). The signoff run at commit 3d71013
       took 26 minutes on 8 cores, with startup the longest bench. The CI run of a clean clone at
       commit 8b0886f took 29 minutes, and at commit 9015f2c, with both drawn blocks, their
       configurations and the two faults, 16 minutes (startup 10.3, sensor 7.7, trim27 4.1 wall
       minutes). With the extracted routed logic and the macro: 5122 s at 35b68f8 and 4214 s at
       5a29bcf, over the 60 minutes allowed; the start-up points and the sensor's 27 C readings are
       now simulated once, and the model runs and the sensor's three readings in a row bound the time
       (design notes, CI time with the macro). Open.
   * - R12
     - With NF = 1.018 and TNF = 1.5e-4/K an ideal npn13G2 pair reads +0.78 %, +1.8 % and +3.3 % above
       (kT/q) ln 5 at -40, 27 and 125 C, beyond the +-0.5 % of dvbe_error.
     - high
     - Superseded by S1: rsil and rppd in series with each side cancel the NF term. The limit stands.
     - dem_op at every corner and temperature (dvbe_error row).
   * - R13
     - The budget halved the collector-substrate leakage at 125 C and left out self-heating.
     - low
     - Both terms are in the error budget.
     - R13 crossing run (crossings-selfheat): self-heating is -0.012 % of dVBE, and the
       collector-substrate current 85.3 pA a device at fast_hot (schematic).
   * - S1
     - The plan gave dvbe_error up as unreachable. A difference of two resistors with different
       temperature coefficients gives the 8500 ppm/K slope that one resistor lacks.
     - high
     - About 2 kOhm of rsil and then about 300 Ohm of rppd in series with each side. vbe is tapped
       above both on the 1-unit side and vbe5 between them on the 5-unit side, so no tap carries
       current and dVBE gains I (4 Rppd - Rsil). The trim script takes the code dependence of
       this term into account.
     - dem_op (dvbe_error row) at every corner and temperature: -0.25 to +0.34 % on the first
       schematic, -0.35 to +0.21 % with the array and loop extracted after the rppd went to 5.22 um.
       array_op on the extracted array alone: -0.20 to +0.37 %.
   * - S2
     - settle_us compared dVBE only with its own final value, so a loop that never starts, or one
       that latches at a wrong current, can print 0 us.
     - high
     - The startup bench takes the running operating point at the same corner and temperature, and
       its post script fails the run unless dVBE and the supply current end within 1 % and 5 % of
       it.
     - tests/test_settle.py (dead loop, wrong current), startup bench in CI.
   * - S3
     - An ADC that connects its capacitor only in the 0.5 us sampling window starts from a discharged
       capacitor and reads vbe about 6 mV low, about 25 C at 27 C.
     - high
     - The pin table states that the ADC's capacitors track vbe and vbe5 from the start of each state
       and only the hold instant falls in the last 0.5 us. Every bench keeps 2 pF on both pins for
       the whole state.
     - README pin table. No ADC is built here.
   * - L1
     - The DAC's start-up kick fires once, so after a supply dip its vbn node was expected to restart
       from the 1 uA reference alone, about 26 us.
     - high
     - None needed. The dip does not discharge vbn (0.74 to 0.67 V at slow_cold), and the kick
       re-arms by itself: vbu collapses in the dip, MKICKSENSE pulls the kick node down with vdda,
       and MKICK fires on the return.
     - L1 crossing run (crossings-dip): dVBE back within 1 % 3.6 to 4.5 us after vdda is back at
       3.0 V, dips to 1.0 V and to 0 V at slow_cold and fast_hot (schematic).
   * - L2
     - The one-point trim predicted VBE and dVBE at the new code from a reading at code 175, and left
       up to +0.09 C at 27 C at codes far from 175.
     - medium
     - Production takes a second reading at the code that the first one picks and trims again from
       it. The sensor bench trims the same way.
     - tests/test_trim.py (a part whose VBE curves with the code, trimmed to codes near 110 and
       above 230); trim27 bench and the project's row trim_residual (0.045 C) at every corner with
       10 samples.
   * - L3
     - The startup bench took 10 to 20 of the CI minutes.
     - medium
     - Each run stops 25 us after vdda reaches 3.0 V. The step limit stays at ramp/200, 10 ns at most,
       because larger limits met the npn13G2 timestep fault (L4), and the bench integrates with
       backward Euler.
     - CI wall-time table.
   * - L4
     - Whole-circuit transients stop with 'timestep too small' in an npn13G2.
     - medium
     - Traced to the charge terms of ngspice's VBIC device under second-order gear integration. A
       card with no depletion charge, a Gummel-Poon card or backward Euler runs through; no single
       charge, self-heating, the substrate network or the tolerances matter. The startup bench
       integrates with backward Euler, and every bench keeps its decoupling, sharp edges and step
       limit.
     - design notes (Whole circuit), every whole-circuit bench at every corner in CI.
   * - L5
     - The Python package wastro/ mixed the product (trim script, reading, constants) with bench
       measurement (sensor, settle, simulate), and the constants fit kept its own gain and
       Boltzmann constant.
     - low
     - wastro/ holds what a test program imports (reading, trim, constants). The sensor, settle and
       simulate modules moved into the package benches/ beside the decks, and scripts/fit_constants.py
       imports gain() from wastro.trim and the Boltzmann constant from wastro.reading.
     - the move itself (the unit tests and every command bench in CI import from the new places).
   * - L6
     - The supply row's vddd figure is taken with a 0.5 MHz clock, and the vddd current rises with
       the clk rate.
     - low
     - The datasheet says beside the 0.5 MHz figure that the vddd current rises with the clk
       rate. No figure at 50 MHz is given until one comes from a run on the extracted macro
       with the routed logic.
     - datasheet, Electrical characteristics.
   * - L7
     - State settling and vddd current at 50 MHz were stated from a hand calculation and a schematic
       run; the drawn macro's sx-to-vbp coupling slows recovery.
     - low
     - Both statements withdrawn.
     - none: documents only.
   * - P1
     - A circuit fault planted in a drawn leaf's schematic changes nothing once the leaf is simulated
       from its layout.
     - high
     - The circuit fault is planted in the chopper, which stays schematic: vbe5 taken from x.
     - [[fault]] in signoff/wastro.toml on dvbe_error: +11.6 to +19.0 % at tt.
   * - P2
     - An analog configuration that lists the start-up without a layout can never pass its row.
     - medium
     - wastro_startup is drawn, and signoff/wastro_loop.toml lists exactly the three drawn leaves.
     - signoff/wastro_loop.toml in CI.
   * - P3
     - A strap from the emitters' node to vss drawn inside the array would short two of its ports.
     - high
     - The strap and the vss_sense tap stay in spice/wastro.spice, and e is an array port brought out
       on wide metal.
     - lvs on the array in CI; `signoff extract` before the first full run.
   * - P4
     - A model fault aimed at a locked model row reruns 20 samples at three corners on a share of the
       cores, 15 to 30 minutes. A one-LSB DAC slip moves the reading by 0.04 C and is never caught,
       and model_agreement cannot catch a slip that the fit follows.
     - high
     - The project row trim_range_nominal (model.trim_margin_codes at tt without samples, at least
       1 code) carries the model fault: the gate lines of the DAC's segment switches exchanged, so a
       segment feeds the units exactly when the code turns it off. One model run takes about 30 s.
     - [[fault]] in CI at commit f6f5c07: trim_range_nominal -92 codes (the trim script asks for a
       code below 0) against 171 without the fault. The model bench took 31 run minutes for its 63
       runs, and the whole CI 1189 s on 8 cores.
   * - P5
     - Six DEM states at 50 MHz in transistor logic do not finish in reasonable time.
     - medium
     - The R1 crossing compares each of two settled states with the same state clocked once per 2 us.
     - R1 crossing run (design notes, Crossing runs).
   * - N1
     - A six-state reading carries about 0.08 C rms of noise, mostly kT/2C of the 2 pF sampling
       capacitors, and a production trim from one reading misses by about as much against the
       0.045 C that trim_residual claims from noise-free operating points. The op-amp's flicker moves
       VBE and does not average away across rotations.
     - medium
     - The noise bench runs .noise of vbe, dVBE and the reading in every DEM state with the ADC's
       2 pF and Sparse 1.3 (KLU gives wrong .noise results). It splits the noise into the array's
       and chopper's flicker, which the rotation cancels, the flicker of the loop, op-amp and DAC
       reference, which it keeps, and white noise, which is independent from state to state. The
       production trim averages 16,384 rotations (README, Trim).
     - noise bench, every corner at -40, 27 and 125 C, rows vbe_noise, dvbe_noise, reading_noise and
       trim_rotations: vbe 37.7 to 52.9 uV and dVBE 39.5 to 54.3 uV rms from 1 Hz to 10 MHz, 92 to
       115 mC rms a reading, 11,033 to 12,357 rotations at 27 C (CI run of commit 6111b5e).
   * - N2
     - model_agreement was judged only without mismatch, so a model that followed the nominal part
       but not a sample's IS or resistor draw would pass.
     - low
     - The model bench compares the model with the same sample's transistors at -25 and 100 C in
       every run, and the locked row judges 20 samples at each corner.
     - model bench in CI: agreement in all 61 runs, worst 0.056 C (CI run of commit 6111b5e).
   * - N3
     - Set-up fails where python3 is an externally managed system Python that refuses pip.
     - medium
     - .ci/run installs pytest, numpy and matplotlib into a virtual environment in build/venv and
       puts it first on PATH; the README's set-up does the same.
     - .ci/run on a clean clone with PATH holding only /usr/local/sbin, /usr/local/bin, /usr/sbin,
       /usr/bin, /sbin and /bin, and an empty HOME, at commit 6111b5e (2419 s, passed), where
       /usr/bin/python3 (3.13) refuses pip as externally managed and built build/venv.
   * - N4
     - The vddd detector released at 1.024 V at ss, -40 C, vdda 3.6 V, 56 mV under the lowest vddd,
       with no run of its mismatch there.
     - medium
     - None needed: the drawn detector with 30 mismatch samples releases at 1.0474 V at the latest,
       32.6 mV below 1.08 V, outside the 20 mV that would move the trip point.
     - crossings-trip (design notes, Crossing runs): 1.0313 to 1.0474 V, sigma 4.3 mV, drawn shifter
       and detector extracted.
   * - N5
     - In the power-order runs at tt, -40 C, dVBE enters the 1 % band about 5 us after the supplies
       are up, leaves it near 10 us and settles 9.3 us after release; the cause is not known.
     - low
     - Cause found: the kick ended on vbp alone before the loop carried current, and the loop slid
       back until the pull-up chain recharged the kick. The macro's wiring on vbp and vbpc now lets
       the loop latch during the kick (3.22 us on the extracted macro). The margin rests on that
       wiring; a vbpc capacitor or a kick that ends on loop current was not built.
     - R4 crossing on the extracted macro and probe runs (design notes, Crossing runs on the
       extracted macro).
   * - Q1
     - The drawn macro joins the emitters, vss and vss_sense in metal, which the Rparasitic stand-ins
       of the top-level SPICE do not, so macro LVS fails.
     - high
     - The emitter port is tied to vss in wastro_analog, and vss_sense leaves the emitters' node
       through an rppd of w = 1 um, l = 3.6 um (995 Ohm at tt), drawn under the array and in
       spice/wastro.spice alike.
     - macro lvs with vss and vss_sense as separate pins: match in the clean-clone CI run of commit 1d39878; R10
       ground step on the extracted macro in the design notes (Crossing runs).
   * - Q2
     - Leaf scripts name their PCell variants afresh, so a plain second GDS read merges different
       cells of the same name.
     - high
     - The macro script copies each leaf with its own cell tree and stops on a cell name that is
       taken. It stopped at first on the array's and the op-amp's pmosHV, so the array and loop
       scripts now name their variants after the leaf, as the later leaf scripts do.
     - tests/test_macro_reader.py (a placed leaf keeps its shape count on every layer, two leaves
       with one name stop the macro); macro lvs match in the clean-clone CI run of commit 1d39878.
   * - Q3
     - Drawing the chopper and the DAC disables both circuit faults, which patched their schematics.
     - medium
     - Both faults are slips in wastro_analog in spice/wastro.spice, added with the two layout keys:
       the chopper's x and xm exchanged, and the DAC's seg and segb groups exchanged.
     - [[fault]] entries in signoff/wastro.toml, caught in the CI run of commit 6111b5e with the
       extracted chopper and DAC: dVBE +13.5 to +23.3 % and -92 codes of trim margin.
   * - Q4
     - A DAC drawn finger by finger extracts as about 1,150 devices and makes every whole-circuit
       bench several times slower.
     - medium
     - Every sink is built from 2.4u x 30u groups of eight units' area, one device each, with series
       stacks for fractions; the schematic holds the same 166 groups and 20 dummies (240 devices,
       and 240 extracted). One model run and one slow_cold start-up run were timed with the drawn
       DAC first: 59 s against 27 to 33 s, and 5.6 against 5.3 minutes for the longest start-up run.
     - design notes (Layout); CI wall-time table at commit 6111b5e: 2419 s in all, the model bench
       149 run minutes for 61 runs, the configurations side by side.
   * - Q5
     - The routed logic lives only in the flow bench's run folder, so the benches simulate the netlist
       from before clock-tree synthesis and hold repair.
     - medium
     - ``make all`` runs the flow once into build/flow through the flow bench's entry point. The
       transistor netlist is written from its 6_final.v, wastro_logic has the routed GDS as its
       layout in signoff/wastro.toml, the reset test reads the same 6_final.v, and the macro script
       reads the routed GDS.
     - clean-clone CI of commits 1d39878 and 5a29bcf (SIGNOFF PASS on every configuration at
       5a29bcf): whole-circuit benches on the extracted routed logic, macro lvs match; the flow bench's run and the build run gave byte-equal 6_final.v (design notes,
       Logic and flow).