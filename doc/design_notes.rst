Design notes
============

Each note says what failed, why, and what was changed. Every figure here is from schematic
simulation. Figures in the block notes come from each block's own testbenches with a stand-in
bias, which were run by hand while the block was designed and are not kept in the repository.
Figures from the repository's benches name the bench or the sign-off run.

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
