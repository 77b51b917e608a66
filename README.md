# WASTRO

WASTRO is a trimmed thermal-sensing hard macro for a processor die on IHP SG13G2. Two sides of
diode-connected npn13G2 run at a 1:5 current ratio from six equal unit current sources. Dynamic
element matching rotates the six units through the ratio and alternates the sides, so unit and
transistor mismatch cancel in the mean of six states. The macro delivers VBE of the 1-unit side and
dVBE to the processor's ADC, which forms mu = alpha dVBE / (VBE + alpha dVBE) and maps mu to
temperature. A one-point trim at 27 C scales all six units together, which moves VBE and leaves
the ratio alone.

```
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
```

## Pins

| pin | direction | domain | description |
| --- | --- | --- | --- |
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply, shared with the processor core |
| vss | ground | | one ground for both domains |
| clk | input | vddd | logic clock, 50 MHz at most |
| rst_n | input | vddd | asynchronous reset, active low; the sequencer stays in state 0 |
| step | input | vddd | the state advances on a rising clk edge while step is high; a state must last 2 us or more |
| trim[8:0] | input | vddd | static trim code; 175 is nominal, 256 the mid code |
| state[2:0], first | output | vddd | DEM state, and a flag that is high in state 0 |
| vbe | analog output | | VBE of the 1-unit side, tapped above its series resistors |
| vbe5 | analog output | | VBE of the 5-unit side, tapped between rsil and rppd; dVBE = vbe5 - vbe |
| vss_sense | analog output | | Kelvin tap on the emitters' common node; the ADC converts vbe - vss_sense |

The ADC's sampling capacitors (2 pF each in every testbench) must track vbe and vbe5 from the start
of each state. Only the hold instant falls in the last 0.5 us of the state. A capacitor that is
connected only in that window starts discharged, and with the 21 to 55 kOhm source impedance of vbe
it reads several mV low.

## DEM sequence

| state | 1-unit side | unit on the 1-unit side | unit_x[5:0] | side_x |
| --- | --- | --- | --- | --- |
| 0 | X | 0 | 000001 | 1 |
| 1 | Y | 1 | 111101 | 0 |
| 2 | X | 2 | 000100 | 1 |
| 3 | Y | 3 | 110111 | 0 |
| 4 | X | 4 | 010000 | 1 |
| 5 | Y | 5 | 011111 | 0 |

The reading is the mean of the six states, each sampled in its last 0.5 us.

## Trim

A part is trimmed at 27 C from two readings. The first is taken at code 175. The trim script turns
it into a code, the code is applied, and a second reading is taken. The script turns that into the
final code, from the code at which it was read:

```
python3 -m wastro.trim --vbe $VBE1 --dvbe $DVBE1                       # first reading, code 175
python3 -m wastro.trim --vbe $VBE2 --dvbe $DVBE2 --code-read $CODE1    # second reading, at CODE1
```

Each reading is the six-state mean of vbe - vss_sense and of vbe5 - vbe, in volts, averaged over
16,384 rotations (197 ms with 2 us states). One rotation carries about 0.1 C rms of noise, mostly
the sampling noise of the ADC's 2 pF capacitors, which falls with the count, while the flicker of
the loop, op-amp and DAC reference does not. The noise bench finds that 11,033 to 12,357 rotations
hold 3 sigma of the trim reading's noise under 0.005 C at 27 C, and its row trim_rotations holds
that figure under the 16,384 used here. That noise adds to the trim_residual figure, which is
taken from noise-free operating points. A single reading predicts the new code from a model of the
DAC that misses its curvature and mismatch far from 175, and left the reading up to 0.24 C off at
27 C (trim27 bench, 10 mismatch samples at each corner).

## Model and logic

rtl/wastro_model.sv is a real-number model of the analog core. Each unit carries
k(code) I_ptat(T) with its own mismatch, each side gives NF(T) (kT/q) ln(I/IS(T)) with its own IS
and its rsil and rppd drops, and the chopper routes the taps to vbe and vbe5. The model bench
(benches/model.py) fits its parameters to operating points of the analog core at the run's corner
and sample, runs it in Icarus from -40 to 125 C around the RTL sequencer, trims it at 27 C with the
product trim script, and compares it with the same part's transistors (its mismatch sample
included) at -25 and 100 C, which the fit leaves out.

The DEM sequencer has a self-checking testbench around the model (dem_logic), a reset test of the
synthesised netlist on the kit's cell models in Icarus (dem_reset), and goes through the kit's
stock OpenROAD flow with a 20 ns clock at its slow and fast corners with a 5 % derate (flow/,
benches/flow.py). The datasheet is doc/datasheet.rst.

## Results

Every analog leaf is drawn: the array with the bipolar core, the bias loop (op-amp, bias core,
start-up), the trim DAC, the chopper, the level shifter and the vddd detector, and the macro is
assembled with the routed logic. Every bench simulates the leaves' extracted netlists (capacitance
only); the whole-circuit benches (startup, control_startup, supply_current, main_typical,
main_corners) also the extracted routed logic, and macro_supply_current the whole extracted macro.
The wire loads between blocks in spice/wastro.spice are set from the extracted macro. The figures
below come from the CI run of a clean clone at commit 5a29bcf (`.ci/run`: `signoff run` on the seven
configurations, 4214 s on 8 cores with an empty HOME and only the system's folders on PATH), which
ended SIGNOFF PASS on every configuration with its five planted faults caught. That CI time is over
the 60 minutes that the project allows itself; the design notes ("CI time with the macro") give
what bounds it. The datasheet (doc/datasheet.rst) gives the figures with min, typical and max.

| row | limit | figure | where | from |
| --- | --- | --- | --- | --- |
| dvbe_sigma | 0.2 % or less | 0.112 % (a single static state: 3.4 %) | tt, 30 mismatch samples | extracted |
| dvbe_error | within 0.5 % | -0.35 to +0.21 % | 3 corners at -40, 27 and 125 C | extracted |
| inaccuracy | within 2.0 C | 0.49 C worst (tt 0.32 C) | 3 corners, 20 mismatch samples each, -40 to 125 C in 1 C steps | model |
| inaccuracy_stretch | within 1.0 C | 0.49 C | as inaccuracy | model |
| phase_margin | 55 deg or more | 83.8 to 85.0 deg, crossover 0.54 to 0.70 MHz | 3 corners at -40, 27 and 125 C | extracted |
| startup | 20 us or less | 0 to 6.39 us | 3 corners, -40 and 125 C, 1 and 100 us ramps | extracted, routed logic |
| supply_current | 25 uA or less | 16.9 uA (vddd 0.50 uA with one state per 2 us and clk at 0.5 MHz; the vddd current rises with the clk rate) | tt, code 256 | extracted, routed logic |
| trim_step | 0.1 C or less | 0.053 to 0.066 C | 3 corners at 27 C, 10 samples each | extracted |
| trim_range | 1 code or more | 89 codes (tt 136) | 3 corners, 20 mismatch samples each | model |
| main_typical | within 2 C | -0.081 and +0.024 C | tt, -40 and 125 C | extracted, routed logic |
| main_corners | within 2 C | -0.22 to +0.17 C | 3 corners, -40 and 125 C | extracted, routed logic |
| model_agreement | 0.2 C or less | 0.11 C worst (tt 0.034 C) | 3 corners, 20 mismatch samples each, -25 and 100 C (outside the fit) | model against extracted transistors of the same sample |
| logic_bench | 0 failures | 0 | RTL around the model | Icarus |
| logic_reset | 0 unknown outputs | 0 | routed netlist on the kit's cell models | Icarus |
| flow_setup_slack, flow_hold_slack | 0 ns or more | 9.33 ns, 0.109 ns | routed logic, slow and fast corners | OpenROAD flow |
| flow_derate, flow_clock_period | 5 % or more, 20 ns or less | 5 %, 20 ns | | OpenROAD flow |
| flow_route_violations | 0 | 0 | | OpenROAD flow |
| array_dvbe_error | within 0.5 % | -0.20 to +0.37 % | 3 corners at -40, 27 and 125 C, array alone | extracted array |
| loop_phase_margin | 55 deg or more | 83.8 to 85.0 deg | 3 corners at -40, 27 and 125 C, loop alone | extracted loop |
| dac_trim_step | 0.1 C or less | 0.056 to 0.065 C | tt at 27 C, 10 samples, the other leaves schematic | extracted DAC |
| chopper_dvbe_error | within 0.5 % | -0.35 to +0.21 % | 3 corners at -40, 27 and 125 C, the other leaves schematic | extracted chopper |
| control_startup | 20 us or less | 0 to 6.39 us | 3 corners, -40 and 125 C, 1 and 100 us ramps, the startup bench's runs | extracted, routed logic |
| macro_supply_current | 25 uA or less | 16.78 uA | tt, code 256, supply deck on the whole macro | extracted macro |
| trim_residual (own row) | within 0.045 C | -0.017 to +0.017 C (one reading: up to 0.24 C) | 3 corners at 27 C, 10 samples each | extracted |
| trim_range_nominal (own row) | 1 code or more | 172 codes | tt, no mismatch | model |
| vbe_noise (own row) | 60 uV or less | 40.0 to 55.3 uV rms, 1 Hz to 10 MHz | 3 corners at -40, 27 and 125 C, noisiest DEM state, 2 pF | extracted |
| dvbe_noise (own row) | 60 uV or less | 39.8 to 54.9 uV rms, 1 Hz to 10 MHz | as vbe_noise | extracted |
| reading_noise (own row) | 150 mC or less | 97 to 117 mC rms a six-state reading | as vbe_noise | extracted |
| trim_rotations (own row) | 16,384 or fewer | 11,327 to 12,639 | 3 corners at 27 C | extracted |
| psrr_vbe (own row) | 30 dB or more | 37.3 to 37.7 dB (86.1 to 88.8 dB at 1 kHz) | 3 corners at 27 C, 1 kHz to 100 MHz, state 0 | extracted |
| psrr_dvbe (own row) | 35 dB or more | 43.5 to 46.0 dB (108.7 to 111.6 dB at 1 kHz) | as psrr_vbe | extracted |
| line_sensitivity (own row) | 0.01 C/V or less | 0.0009 C/V (0.54 mC from 3.0 to 3.6 V) | tt at 27 C, code 175 | extracted |

The 200-sample model records (`make model-samples-CORNER`, doc/records/) ran on the circuit
before the DAC and the chopper were drawn (after the CI run of commit f6f5c07), and were not run
again: all 603 runs finished, with a worst inaccuracy of 0.32 C at tt, 0.42 C at slow_cold and
0.52 C at fast_hot, and 89 codes of trim margin at the least.

Every drawn leaf and the assembled macro pass the kit's DRC with no error and match their
schematics in LVS. Five planted faults are caught in CI: the chopper's x and xm taps exchanged in
wastro_analog (dvbe_error), one npn13G2 of side X strapped to side Y in the array script (lvs), the
DAC's seg and segb lines exchanged in wastro_analog (trim_range_nominal), the side register of the
sequencer a clock late (logic_bench) and the chopper's two gate straps exchanged in the macro script
(lvs). In the CI run of 6111b5e the chopper fault raised dVBE by 13.5 to 23.3 %, the DAC fault left
the part needing code -92 and the sequencer fault gave 136 failures. The sensor bench also prints the
whole-rotation mean of dVBE beside the mean of the held samples. It lies 0.8 to 1.3 % lower (CI run
of 5a29bcf), from the recovery after each state change, which is why the reading uses only the
samples held in the last 0.5 us of each state. The crossing runs outside CI (passives against
transistors, fast and hot at low supply, the 50 MHz clock, power sequencing, the level shifter, the
ground step, self-heating and the supply dip) are tabulated in the design notes.

![unit array and bipolar core](doc/img/wastro_array.png)

The array, from doc/img/wastro_array.png, made from the GDS by layout/wastro_array.py: the 6 x 6
npn13G2 array with its 4 x 4 core (X Y Y X, Y X X Y, Y X X Y, X Y Y X) and a ring of dummies, the
rsil strips (dummy, X Y Y X X Y Y X, dummy) beside it, the rppd pair above them, and the unit
sources in halves (0 to 5, then 5 to 0) with a dummy at each end of the row.

![bias loop](doc/img/wastro_loop.png)

The bias loop, made from the GDS by layout/wastro_loop.py: op-amp, bias core with its
common-centroid npn13G2 grid and compensation capacitor, and start-up.

![trim DAC](doc/img/wastro_dac.png)

The trim DAC, made from the GDS by layout/wastro_dac.py: 168 sink groups of 2.4 x 30 um in six
columns with each segment's four groups at mirrored places about the centre and the binary bits
and stacks in the middle, a ring of dummies, the channel of sink nets above, and the switch row
with the trim lines leaving at the top edge.

![chopper](doc/img/wastro_chopper.png)

The chopper, made from the GDS by layout/wastro_chopper.py: the vbe pair above the vbe5 pair,
each row mirrored about the centre line, taps in at the top and vbe, vbe5 out at the bottom.

![level shifter and vddd detector](doc/img/wastro_control.png)

The level shifter (left, a row cell that abuts 27 times in the macro) and the vddd detector
(right, its sixteen-device pull-up chain folded into rows), made from the GDS by
layout/wastro_control.py.

![assembled macro](doc/img/wastro_macro.png)

The assembled macro, 356.48 x 334.685 um (0.119 mm2), made from the GDS by layout/wastro_macro.py:
the routed logic at the top left with its pins on the top edge, the 20 trim shifters to its right,
the vddd detector and the 7 DEM shifters under the logic, the op-amp and bias core down the left
side, the trim DAC in the middle, and the chopper, array and start-up along the bottom edge, where
vbe, vbe5 and vss_sense leave. Straps between blocks run on Metal4 (vertical) and Metal5
(horizontal), and the supplies on TopMetal1 trunks at the right. The datasheet gives its pins with
their edges, metals and places, the power order and the rules for placing it.

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and judges
every figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every miss stands in signoff/pending with its reason. It also
needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog 13 (the one that PATH gives; the
older build in /usr/bin does not compile the model), OpenROAD with the OpenROAD-flow-scripts in
$FLOW_HOME, Magic for the macro's LEF abstract, and the IHP SG13G2 kit under $PDK_ROOT, as the
machine provides them, and pytest, numpy
and matplotlib in a virtual environment, because the system python3 may be externally managed and
refuse pip.

On a fresh machine, set up and test with:

```
python3 -m venv build/venv && build/venv/bin/pip install pytest numpy matplotlib
export PATH=$PWD/build/venv/bin:$PATH    # make, the benches and signoff's bench commands use it
make                                     # netlists, routed logic, model constants, layouts, macro
make test                                # unit tests, then signoff run on every configuration
```

`bash .ci/run` does all of this in a clean clone, installs make, rsync and python3-venv from
Debian where they are missing, prints signoff/pending and the wall time of each bench.
`make signoff` runs wastro and wastro_control side by side, then the macro's and the four blocks'
configurations (at nice 10) once wastro_control has ended, and lets a deck that two runs simulate
alike be simulated once: the start-up points, which the startup row of wastro and the control_startup row
of wastro_control both judge on the same extracted macro, and the sensor's two trim readings at
27 C, which both reading temperatures of a corner take (benches/simulate.py, run_shared). A
configuration run alone simulates every deck itself.

Other targets: `make` builds the xschem netlists, the routed logic (the OpenROAD flow into
build/flow/) and its transistor netlist, the model's reading constants, the layouts of the eight
analog leaves and the assembled macro with its LEF abstract. `make layout` draws the leaves alone
into build/gds/, `make macro` assembles the macro and writes build/lef/wastro.lef, `make
wire-loads` compares the top level's wire loads with the extracted macro, `make sensor`
runs the whole macro at the typical corner and prints VBE, dVBE per state, the six-state mean, mu
and the temperature, `make constants` fits the reading constants again, and `make crossings` runs
the crossing cases outside CI into build/crossings/. `make flow` runs the OpenROAD flow of the logic
into build/flow/ and `make flow-plot` draws its picture. `make model-records` and
`make model-samples-tt` (and `-slow_cold`, `-fast_hot`, 200 mismatch samples each) write the model's
long records into doc/records/, failures included. `make curves` runs the loop, start-up,
noise and supply-rejection benches for the datasheet's plots, and `python3 scripts/datasheet_plots.py` draws them from those
runs, the records and signoff's spec/values.csv. The layout scripts need the klayout module of the
Python in $PYTHON_EXE (default /opt/eda/bin/python3).

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics, one block a file |
| spice/ | the hand-written top level and the generated reading constants |
| rtl/ | DEM sequencer, trim decoder and the real-number model |
| flow/ | OpenROAD flow settings and constraints of the logic |
| benches/ | ngspice testbenches and the command benches' Python (sensor, start-up and its settling, model, logic, flow, the shared runs), and benches/crossings/ for the crossing runs |
| layout/ | KLayout scripts of the drawn leaves (array, bias loop, trim DAC, chopper, level shifter and vddd detector) and of the assembled macro, and the Magic script of its LEF abstract |
| wastro/ | the product package: reading, constants and the trim script |
| scripts/ | the logic netlist writer, the wire-load comparison, the constants fit, the datasheet plots, the CI wall-time table |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, plots and layout pictures, records of the long model runs |
| tests/ | unit tests, their cases, and the planted faults in tests/faults/ |
