* supply: vdda and vddd current with the sequencer stepping, trim code 256

.include ../spice/wastro.spice
.param vdd=3.3 vddd=1.2

* MACRO
xdut vdda vddd vss clk rst_n step trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ state0 state1 state2 first vbe vbe5 vss_sense wastro

* SUPPLIES
* 1 Ohm sources with the rails' decoupling
vsupply supply 0 dc {vdd}
rsupply supply vdda 1
cdecouple vdda vss 100p
vlogic logic_supply 0 dc {vddd}
rlogic logic_supply vddd 1
cdecouple_logic vddd vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

* CONTROLLER
* One state per 2 us clock period with step held high, 0.2 ns edges through 100 Ohm. The vdda
* current follows the state rate, not the clock, so the vddd figure beside it is at 0.5 MHz.
vclk clk_drive 0 pulse(0 {vddd} 1u 0.2n 0.2n 0.9996u 2u)
rclk clk_drive clk 100
vreset reset_drive 0 pwl(0 0 0.5u 0 0.5002u {vddd})
rreset reset_drive rst_n 100
vstep step_drive 0 dc {vddd}
rstep step_drive step 100

* TRIM CODE 256 (trim8 high)
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vss 1k
rtrim5 trim5 vss 1k
rtrim6 trim6 vss 1k
rtrim7 trim7 vss 1k
rtrim8 logic_supply trim8 1k

* two whole states with their state changes at 7 and 9 us, after the reset has been released
* The averages are taken in the control block, because batch .meas lines beside a run command
* make ngspice simulate the transient twice.
.tran 5n 9.9u

.control
set num_threads=1
run
let idd = -1e6 * i(vsupply)
let idd_logic = -1e6 * i(vlogic)
meas tran idd_ua avg idd from=5.9u to=9.9u
meas tran idd_logic_ua avg idd_logic from=5.9u to=9.9u
.endc

.end
