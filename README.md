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

The reading is the mean of the six settled states, each sampled in its last 0.5 us.

## Results

Every figure below is from schematic simulation (no block is drawn yet), made by the sign-off
command's own run, `signoff run signoff/wastro.toml`, in the CI run of a clean clone at commit
8b0886f (29 minutes on 8 cores). No figure comes from the model or an extracted layout yet.

| row | limit | figure | where | status |
| --- | --- | --- | --- | --- |
| dvbe_sigma | 0.2 % or less | 0.093 % | tt, 30 mismatch samples | met on the schematic |
| dvbe_error | within 0.5 % | -0.25 to +0.34 % | 9 corner and temperature runs | met on the schematic |
| phase_margin | 55 deg or more | 85.3 to 86.2 deg, crossover 0.57 to 0.74 MHz | 9 runs | met on the schematic |
| startup | 20 us or less | 0 to 5.96 us | 3 corners, -40 and 125 C, 1 and 100 us ramps | met on the schematic |
| supply_current | 25 uA or less | 16.4 uA (vddd 0.31 uA with a 0.5 MHz clock) | tt, code 256 | met on the schematic |
| trim_step | 0.1 C or less | 0.056 to 0.071 C | 3 corners at 27 C, 10 samples each | met on the schematic |
| main_typical | within 2 C | -0.070 to -0.003 C | tt, -40 and 125 C | met on the schematic |
| main_corners | within 2 C | -0.18 to +0.26 C | 3 corners, -40 and 125 C | met on the schematic |
| inaccuracy, inaccuracy_stretch, trim_range, model_agreement | | not built | | pending |
| logic_bench, logic_reset, flow rows | | not built | | pending |

The sensor bench also prints the whole-rotation mean of dVBE beside the settled one. It lies 0.57
to 1.09 % lower, from the settling after each state change, which is why the reading uses the
settled states.

## Tools

The project needs the sign-off command `signoff`, which is installed on the machine and judges
every figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every miss stands in signoff/pending with its reason. It also
needs ngspice, xschem, Yosys (with read_slang) and the IHP SG13G2 kit under $PDK_ROOT, as the
machine provides them, and pytest, which the CI script installs.

On a fresh machine, set up and test with:

```
python3 -m pip install pytest && make    # the unit-test runner, then netlists and synthesised logic
make test                                # unit tests, then signoff run on every configuration
```

`bash .ci/run` does both in a clean clone, installs make and rsync from Debian where they are
missing, prints signoff/pending and the wall time of each bench.

Other targets: `make` builds the xschem netlists and the synthesised logic, `make sensor` runs the
whole macro at the typical corner and prints VBE, dVBE per state, the six-state mean, mu and the
temperature, and `make constants` fits the reading constants again.

## Layout of the repository

| folder | contents |
| --- | --- |
| xschem/ | leaf schematics, one block a file |
| spice/ | the hand-written top level and the generated reading constants |
| rtl/ | DEM sequencer and trim decoder |
| benches/ | ngspice testbenches for signoff |
| wastro/ | reading, trim script, start-up and sensor measurements |
| scripts/ | synthesis, the logic netlist writer, the constants fit |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/ | design review, design notes |
