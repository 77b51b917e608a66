WASTRO thermal sensor macro
===========================

WASTRO is a trimmed thermal-sensing hard macro for a processor die on IHP SG13G2. Two sides of
diode-connected npn13G2, eight devices each, run at a 1:5 current ratio from six equal unit current
sources. A DEM sequencer rotates the six units through the ratio and alternates the two sides, so
unit and transistor mismatch cancel in the mean of six states. The macro delivers VBE of the 1-unit
side and dVBE between the sides to the processor's on-die ADC, which forms

    mu = alpha dVBE / (VBE + alpha dVBE)

and maps mu to temperature by a second-order polynomial. A one-point trim at 27 °C scales the
current of all six units together, which moves VBE and leaves the ratio alone.

The macro runs from a 3.0 to 3.6 V analog supply on sg13_hv devices. Its sequencer and trim decoder
run from the processor's 1.2 V core supply and are placed as standard cells.

Block diagram
-------------

::

         vddd domain (1.2 V)  |              vdda domain (3.0 to 3.6 V)
                              |
 clk, rst_n, step +---------+ |  +---------+  vbp  +-----------+
 ---------------->| DEM     | |  | startup |------>| bias loop |<--> opamp
 state, first <---| logic   | |  +---------+       +-----------+
 trim[8:0] ------>|         | |                          | vbp, vbpc
                  +---------+ |                          v
                    |  unit_x, side_x              +-----------+ vbu, vbuc  +----------------+
                    +------> 27 level shifters --->| trim DAC  |----------->| array          |
                    |  15 unary + 5 binary trim    +-----------+            | 6 unit sources |
                              |   ux, uxb, sx, sxb at vdda ---------------->| 12 switches    |
                              |   vddd detector holds the lines             | X, Y: 8 npn13G2|
                              |     vbe, vbe5 <-- +---------+ <-- x, xm, -- | rsil + rppd    |
                              |     vss_sense <-- | chopper |     y, ym     +----------------+
                              |                   +---------+

The bias loop forces the dVBE of a 2 : 16 npn13G2 pair across a 55 kOhm rppd resistor with a
PMOS-input folded-cascode op-amp, which gives a PTAT current of about 1 uA at 27 °C. The trim DAC
mirrors it once and drives the gates of the six cascoded unit sources, each of which carries
k I_ptat with

    k = 0.52 + code / 365

Each side carries about 2.4 kOhm of rsil and 350 Ohm of rppd in series with its diodes. vbe is
tapped above both resistors of the 1-unit side and vbe5 between them on the 5-unit side, so no tap
carries current. The reading gains I (4 Rppd - Rsil), a PTAT current times a resistance that falls
with temperature, which cancels most of the slope of the npn13G2's emission coefficient.

Pins
----

========== ============= ============ =============================================================
pin        direction     domain       description
========== ============= ============ =============================================================
vdda       supply        3.0 to 3.6 V analog supply
vddd       supply        1.08 to      logic supply, shared with the processor core
                         1.32 V
vss        ground                     one ground for both domains
clk        input         vddd         logic clock, 50 MHz at most
rst_n      input         vddd         asynchronous reset, active low
step       input         vddd         the state advances on a rising clk edge while step is high
trim[8:0]  input         vddd         static trim code, 175 is nominal and 256 the mid code
state[2:0] output        vddd         DEM state
first      output        vddd         high in state 0
vbe        analog output              VBE of the 1-unit side
vbe5       analog output              VBE of the 5-unit side, dVBE = vbe5 - vbe
vss_sense  analog output              Kelvin tap on the emitters' common node, carries no current
========== ============= ============ =============================================================

While vddd is absent, a vddd detector holds every level shifter at its power-up level, which is the
state-0 pattern on the unit and side lines and a fixed trim code.

Operating conditions
--------------------

=============================== ========== ========== ========== ====
parameter                       min        typ        max        unit
=============================== ========== ========== ========== ====
vdda                            3.0        3.3        3.6        V
vddd                            1.08       1.2        1.32       V
junction temperature            -40                   125        °C
clk frequency                                         50         MHz
state length                    2                                us
ADC sampling capacitance        2                                pF
=============================== ========== ========== ========== ====

The characterisation corners are tt (tt, 3.3 V, 27 °C, vddd 1.2 V), slow_cold (ss, 3.0 V, -40 °C,
resistors, capacitors and npn13G2 at their worst-case cards, vddd 1.08 V) and fast_hot (ff, 3.6 V,
125 °C, best-case cards, vddd 1.32 V). Rows taken at other temperatures say so.

DEM sequence and timing
-----------------------

===== =========== ======================= =========== ======
state 1-unit side unit on the 1-unit side unit_x[5:0] side_x
===== =========== ======================= =========== ======
0     X           0                       000001      1
1     Y           1                       111101      0
2     X           2                       000100      1
3     Y           3                       110111      0
4     X           4                       010000      1
5     Y           5                       011111      0
===== =========== ======================= =========== ======

Bit i of unit_x steers unit i to side X. The state advances on a rising clk edge while step is
high and holds while step is low. The ADC's controller raises step for one clock once per
conversion. State, unit lines and side line leave registers clocked on the same edge, so no decode
glitch reaches the array, and the chopper moves with the units. rst_n clears the outputs to state 0
at once. The sequencer restarts two clk edges after rst_n is released, behind a two-stage reset
synchroniser.

The source impedance of vbe is NF kT/(q I), 21 to 55 kOhm over corners and codes. After a state
change, vbe and dVBE recover over several microseconds in the drawn macro because the sx line
couples into vbp, so a state is not settled when it is sampled. Take the trim readings and later
readings with the same state length and hold instant. A state must last 2 us or more.

ADC sampling
------------

The ADC converts vbe - vss_sense and vbe5 - vbe. Its sampling capacitors must track both outputs
from the start of each state and hold in the last 0.5 us of the state. A capacitor that is
connected only in that window starts discharged and reads several mV low, because it charges
through the 21 to 55 kOhm source. The reading is the mean of the six states of one
rotation. The whole-rotation mean of dVBE, averaged over the transients after each state change,
lies 0.6 to 1.1 % lower than the mean of the held samples in the sensor bench, so it must not be
used.

The ADC forms mu with alpha and maps it with the second-order map, both product constants fitted
at the typical corner and code 175 by scripts/fit_constants.py (wastro/constants.py):

=============== ===================
constant        value
=============== ===================
alpha           10.8762
map             T = -285.734 + 764.089 mu - 65.544 mu^2 (°C)
=============== ===================

Trim
----

A part is trimmed at 27 °C from two readings. The first is taken at code 175. The trim script
turns it into a code, the code is applied, and a second reading is taken at that code. The script
turns the second reading into the final code:

::

    python3 -m wastro.trim --vbe $VBE1 --dvbe $DVBE1                       # first reading, code 175
    python3 -m wastro.trim --vbe $VBE2 --dvbe $DVBE2 --code-read $CODE1    # second reading, at CODE1

Each reading is the six-state mean of vbe - vss_sense and of vbe5 - vbe, in volts. The script
predicts the reading at another code from the unit current's gain and the series-resistor term at
27 °C. It refuses a reading that needs a code beyond either end of the range, with exit status 1.
A single reading predicts far codes from a model of the DAC that misses its curvature and mismatch,
and left the reading up to 0.14 °C off at 27 °C, so production takes the second reading.

Electrical characteristics
--------------------------

The figures below come from the clean-clone CI run of commit 5a29bcf (``signoff run`` on every
configuration in signoff/, signoff's spec/values.csv and the benches' logs), unless a row names
another run. The source column says what was simulated: X for transistors with every analog leaf
extracted from its layout (capacitance only) and, in the whole-circuit benches, the routed logic
extracted from its layout, S for schematics only (crossing runs
made before the leaves were drawn), M for the real-number model fitted to
transistor operating points of the same corner and sample, and flow for OpenROAD's own timing of
the routed logic at its slow and fast Liberty corners. Min and max are taken over the three corners
and the listed temperatures, typ at tt. The static single-state sigma comes from the
dvbe_static_mv that the dem_op bench prints for the same 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 30 8 8 8 6 10

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source
   * - dVBE error against (kT/q) ln 5, DEM mean, untrimmed
     - code 175, -40, 27 and 125 °C
     - -0.35
     - -0.072
     - +0.21
     - %
     - X
   * - dVBE sigma over mean, DEM mean
     - tt, 27 °C, 30 mismatch samples
     - 
     - 0.112
     - 
     - %
     - X
   * - dVBE sigma over mean, one static state
     - tt, 27 °C, 30 mismatch samples
     - 
     - 3.4
     - 
     - %
     - X
   * - inaccuracy after trim, worst over -40 to 125 °C
     - 20 mismatch samples at each corner
     - 
     - 0.32
     - 0.49
     - °C
     - M
   * - inaccuracy after trim, worst over -40 to 125 °C
     - 200 mismatch samples at each corner, ``make model-samples-CORNER``, before the DAC and chopper were drawn
     - 
     - 0.32
     - 0.52
     - °C
     - M
   * - inaccuracy after trim, worst over -40 to 125 °C
     - no mismatch; fast_hot from ``signoff sim signoff/wastro.toml model --corner fast_hot``
     - 
     - 0.094
     - 0.24
     - °C
     - M
   * - temperature error after trim, whole circuit
     - -40 and 125 °C, no mismatch
     - -0.22
     - -0.081, +0.024
     - +0.17
     - °C
     - X
   * - model against transistors, trimmed reading
     - -25 and 100 °C, 20 samples at each corner
     - 
     - 0.034
     - 0.11
     - °C
     - M, X
   * - trim range margin
     - codes to spare at the nearer end, 20 samples at each corner
     - 89
     - 136
     - 
     - codes
     - M
   * - trim code picked at 27 °C
     - 200 mismatch samples at each corner, ``make model-samples-CORNER``, before the DAC and chopper were drawn
     - 89
     - 134 to 233
     - 284
     - 
     - M
   * - largest trim step at 27 °C
     - over all 512 codes, 10 samples
     - 0.053
     - 0.065
     - 0.066
     - °C
     - X
   * - reading at 27 °C after the two-reading trim
     - 10 samples at each corner, noise-free
     - -0.017
     - -0.014 to +0.016
     - +0.017
     - °C
     - X
   * - op-amp loop phase margin
     - -40, 27 and 125 °C
     - 83.8
     - 84.1
     - 85.0
     - deg
     - X
   * - op-amp loop crossover
     - -40, 27 and 125 °C
     - 0.54
     - 0.63
     - 0.70
     - MHz
     - X
   * - start-up, dVBE within 1 % after vdda reaches 3.0 V
     - -40 and 125 °C, 1 us and 100 us ramps
     - 0
     - 5.80
     - 6.39
     - us
     - X
   * - vdda supply current
     - code 256, sequencer stepping one state per 2 us
     - 
     - 16.9
     - 
     - uA
     - X
   * - vddd supply current
     - clk at 0.5 MHz, one state per 2 us; rises with the clk rate
     - 
     - 0.50
     - 
     - uA
     - X
   * - vbe noise, rms, 1 Hz to 10 MHz
     - 2 pF, noisiest DEM state, -40, 27 and 125 °C
     - 40.0
     - 46.7
     - 55.3
     - uV
     - X
   * - dVBE noise, rms, 1 Hz to 10 MHz
     - 2 pF, noisiest DEM state, -40, 27 and 125 °C
     - 39.8
     - 46.3
     - 54.9
     - uV
     - X
   * - temperature noise of one six-state reading, rms
     - -40, 27 and 125 °C
     - 97
     - 111
     - 117
     - m°C
     - X
   * - rotations for 0.005 °C (3 sigma) of trim-reading noise
     - 27 °C; the trim procedure uses 16,384
     - 11,327
     - 11,990
     - 12,639
     - 
     - X
   * - vdda rejection at vbe
     - 1 kHz
     - 86.1
     - 87.4
     - 88.8
     - dB
     - X
   * - vdda rejection at vbe, lowest
     - 1 kHz to 100 MHz
     - 37.3
     - 37.5
     - 37.7
     - dB
     - X
   * - vdda rejection at dVBE
     - 1 kHz
     - 108.7
     - 110.1
     - 111.6
     - dB
     - X
   * - vdda rejection at dVBE, lowest
     - 1 kHz to 100 MHz
     - 43.5
     - 44.5
     - 46.0
     - dB
     - X
   * - line sensitivity of the reading
     - tt, 27 °C, vdda 3.0 to 3.6 V
     - 
     - 0.0009
     - 
     - °C/V
     - X
   * - vddd detector release
     - ss, -40 °C, vdda 3.6 V, 20 us vddd ramp, 30 mismatch samples, ``make crossings-trip``
     - 1.031
     - 
     - 1.047
     - V
     - X (shifter and detector)
   * - setup slack of the routed logic
     - 20 ns clock, slow and fast corners, 5 % derate
     - 9.33
     - 
     - 
     - ns
     - flow
   * - hold slack of the routed logic
     - 20 ns clock, slow and fast corners, 5 % derate
     - 0.109
     - 
     - 
     - ns
     - flow

Noise and supply rejection
--------------------------

The noise bench runs .noise of vbe, dVBE and the reading in each of the six DEM states with the
ADC's 2 pF on both outputs. Most of the output noise is the thermal and shot noise of each side
band-limited by the 2 pF, close to kT/2C on each output. At tt and 27 °C (noise bench, CI run of
6111b5e) the rsil and rppd strips gave 14.7 uV of the 44.4 uV on vbe, the bias loop 15 uV and the DAC 19 uV, both of which move all
six units together and so reach dVBE only as 1 and 8 uV. The flicker of the unit sources, the
npn13G2 and the side resistors (3 uV on dVBE) is cancelled by the six-state mean to first order,
as unit and side mismatch are.

One six-state reading carries 97 to 117 m°C rms of noise (CI run of 5a29bcf). Its white part falls with the number of
rotations averaged, and the flicker of the loop, op-amp and DAC reference (2.5 to 6.0 m°C rms from 1 Hz)
does not. A production trim that averages 16,384 rotations (197 ms) holds 3 sigma of its reading's
noise under 0.005 °C at every corner. A reading used in the system sees the same noise, averaged
over as many rotations as the system takes.

Supply rejection is above 86 dB at 1 kHz on both outputs and falls to its lowest, 37 dB on vbe and
43 dB on dVBE, between 1 and 10 MHz (CI run of 5a29bcf). Supply ripple in that band aliases into the ADC's samples, so
vdda should be filtered there. Over 3.0 to 3.6 V the reading moves by 0.54 m°C at tt.

Plots
-----

The plots are made by scripts/datasheet_plots.py, whose caption under each plot names its source.
dVBE error comes from signoff's spec/values.csv of the CI run, loop gain, start-up, noise and
supply rejection from ``make curves`` (signoff sim runs of the loop, startup, noise and psrr
benches), and inaccuracy and the trim transfer from the model records in doc/records
(``make model-records`` and ``make model-samples-tt``, ``-slow_cold`` and ``-fast_hot``), which
were made before the DAC and the chopper were drawn.

.. figure:: img/dvbe_error.png

   DEM-averaged dVBE error against (kT/q) ln 5, untrimmed, at code 175.

.. figure:: img/inaccuracy.png

   Temperature error after the two-reading trim at 27 °C (model). Lines are the runs without
   mismatch, bands span every mismatch sample of the corner.

.. figure:: img/trim_transfer.png

   Reading at 27 °C against the trim code (model at tt without mismatch, before trim). It falls from
   34.2 °C at code 0 to 17.5 °C at code 511, by 0.054 °C a code at the low end and 0.024 °C at the
   high end. The transistors' largest step, with DAC mismatch, is in the characteristics table.

.. figure:: img/startup.png

   dVBE at slow_cold, -40 °C, for vdda ramps of 1 us and 100 us, against the time after vdda
   reaches 3.0 V.

.. figure:: img/loop_gain.png

   Loop gain and phase of the op-amp bias loop at every corner (Tian probe at vbp).

.. figure:: img/noise.png

   Output noise density of vbe and dVBE in DEM state 0 at 27 °C, with 2 pF on each output.

.. figure:: img/psrr.png

   Rejection of vdda ripple at vbe and dVBE in DEM state 0 at 27 °C.

Layout
------

Every analog leaf is drawn by a KLayout script on the kit's PCells (layout/) and passes the kit's
DRC with no error and LVS against its schematic. The logic is placed and routed by the
kit's stock OpenROAD flow (flow/, ``make flow``). layout/wastro_macro.py assembles the leaves and
the routed logic into the macro, which passes DRC and LVS whole, standard cells included.

.. figure:: img/wastro_macro.png

   The macro, 356.48 x 334.685 um. Logic at the top left with its pins on the top edge and the 20
   trim shifters in a row to its right; under the logic the vddd detector and the 7 DEM shifters,
   then the op-amp and the bias core down the left side; the trim DAC in the middle under the trim
   shifters; the chopper, array and start-up along the bottom edge. Metal4 straps run vertically
   and Metal5 straps horizontally, and the supply trunks are TopMetal1 over the DAC's right edge.

.. figure:: img/wastro_array.png

   Unit array and bipolar core. The 4 x 4 npn13G2 core (X Y Y X, Y X X Y, Y X X Y, X Y Y X) sits in
   a ring of 20 dummies, the rsil strips (dummy, X Y Y X X Y Y X, dummy) beside it, the rppd pair
   above, and the unit sources in W = 1 um halves, 0 to 5 then 5 to 0, with a dummy at each end.

.. figure:: img/wastro_loop.png

   Bias loop: op-amp, bias core with its common-centroid npn13G2 grid and compensation capacitor,
   and start-up.

.. figure:: img/wastro_dac.png

   Trim DAC, 217.7 x 158.0 um. 168 sink groups of 2.4 x 30 um in six columns, each segment's four
   groups at mirrored places about the centre, the binary bits and series stacks in the middle, a
   ring of dummies and ptap strips between the columns; the channel of sink nets above, with the
   switch row on the right and the reference copy, cascodes and kick on the left.

.. figure:: img/wastro_chopper.png

   Chopper, 13.1 x 9.5 um. The vbe pair above the vbe5 pair, each row mirrored about the centre
   line, taps in at the top, vbe and vbe5 out at the bottom on drops of equal length.

.. figure:: img/wastro_control.png

   Level shifter (left, 10.34 x 19.34 um, a row cell with rails across its full width) and vddd
   detector (right, 53.32 x 30.10 um, its sixteen-device pull-up chain folded into rows on shared
   well ties).

.. figure:: img/wastro_logic.png

   DEM sequencer and trim decoder, 116 standard cells in a 96 x 96 um block, routed with no
   violation (``make flow-plot``).

Integration
-----------

The macro is 356.48 x 334.685 um (0.119 mm2) with its origin at the lower left corner. ``make
macro`` writes its GDS (build/gds/wastro.gds) and its LEF abstract (build/lef/wastro.lef, class
BLOCK, made by Magic), which blocks every metal over the macro. Pins, from the abstract:

========== ====== ========== ============================== ===============================
pin        edge   metal      position (um)                  note
========== ====== ========== ============================== ===============================
vbe        bottom Metal3     x 133.25 to 133.55             route with vbe5 and vss_sense
vbe5       bottom Metal3     x 134.25 to 134.55
vss_sense  bottom Metal3     x 153.80 to 154.10             carries no current
vss        top    TopMetal1  x 342.48 to 345.48             trunk down the right side
vdda       top    TopMetal1  x 347.48 to 350.48             trunk down the right side
vddd       top    TopMetal1  x 352.48 to 355.48             trunk over the trim shifters
trim0      top    Metal2     x 22.46 to 22.66
rst_n      top    Metal2     x 30.14 to 30.34
trim8      top    Metal2     x 36.86 to 37.06
trim7      top    Metal2     x 37.82 to 38.02
trim5      top    Metal2     x 40.70 to 40.90
step       top    Metal2     x 41.66 to 41.86
trim6      top    Metal2     x 45.50 to 45.70
state1     top    Metal2     x 52.22 to 52.42
state0     top    Metal2     x 53.18 to 53.38
trim1      top    Metal2     x 55.10 to 55.30
state2     top    Metal2     x 68.54 to 68.74
trim2      top    Metal2     x 69.50 to 69.70
trim3      top    Metal2     x 70.46 to 70.66
trim4      top    Metal2     x 71.42 to 71.62
clk        top    Metal2     x 72.38 to 72.58
first      top    Metal2     x 73.34 to 73.54
========== ====== ========== ============================== ===============================

The logic's pins are placed by the OpenROAD flow along its top edge, so their order follows the
placer. The flow is deterministic here, and the positions above change only with the RTL or the
flow settings.

Power order. vdda and vddd may rise in either order. While vddd is absent the vddd detector holds
every control line at its power-up level (the state-0 pattern and a fixed trim code), so vbe and
vbe5 come up as a valid state 0. Hold rst_n low until vddd and clk are up, and release it before
the first reading. dVBE is within 1 % of its final value 20 us after vdda reaches 3.0 V (the
startup row), and the crossing runs with vddd 50 us before, with and after vdda are in the design
notes.

Placement.

- Keep every metal of the processor off the array, the chopper and the bottom edge between
  x = 127 and 210 um, and route vbe, vbe5 and vss_sense from there to the ADC as a bundle, shielded
  from clocks and busses.
- Take the ADC's ground reference from vss_sense and nowhere else. vss joins the emitters under the
  array, and vss_sense leaves that node through 995 Ohm of rppd, so it carries no current and the
  drop on the shared vss stays out of vbe.
- Only static lines of the macro run over the trim DAC: the trim lines, vbp, vbpc, vbu, vbuc and
  supply straps. The unit and side lines, which switch with every state, run in the channel
  between the op-amp and the DAC. Switching lines of the processor must not run over the DAC,
  because they couple into the unit-source gates that it drives.
