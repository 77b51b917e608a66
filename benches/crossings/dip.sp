* dip: vdda falls to {dip} V for 5 us from the running state and returns with a 1 us ramp

.include ../../spice/wastro.spice
.param vdd=3.3 vddd=1.2 dip=1.0
.param fall_start=2u fall=1u hold=5u ramp=1u
.param low_time={hold}
.param ramp_start={fall_start+fall+low_time}

* MACRO
xdut vdda vddd vss clk rst_n step trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ state0 state1 state2 first vbe vbe5 vss_sense wastro

* SUPPLIES
* 1 Ohm sources with the rails' decoupling; vddd stays up through the dip
vsupply supply 0 dc {vdd} pwl(0 {vdd} {fall_start} {vdd} {fall_start+fall} {dip} {ramp_start} {dip} {ramp_start+ramp} {vdd})
rsupply supply vdda 1
cdecouple vdda vss 100p
vlogic logic_supply 0 dc {vddd}
rlogic logic_supply vddd 1
cdecouple_logic vddd vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

* CONTROLLER HOLDS THE LOGIC IN STATE 0
rclk clk vss 100
rreset rst_n vss 100
rstep step vss 100

* TRIM CODE 175 FROM THE LOGIC SUPPLY
rtrim0 logic_supply trim0 1k
rtrim1 logic_supply trim1 1k
rtrim2 logic_supply trim2 1k
rtrim3 logic_supply trim3 1k
rtrim4 trim4 vss 1k
rtrim5 logic_supply trim5 1k
rtrim6 trim6 vss 1k
rtrim7 logic_supply trim7 1k
rtrim8 trim8 vss 1k

* Steps of ramp/200 through the fall and the return; the run stops 25 us after the return.
.tran 10n {ramp_start+ramp+25u} 0 5n

.control
set num_threads=1
op
let dvbe = v(vbe5) - v(vbe)
let supply_current = -i(vsupply)
print dvbe supply_current > running.txt
run
let dvbe_now = v(vbe5) - v(vbe)
wrdata dip.dat dvbe_now v(vdda) v(xdut.xanalog.xdac.vbn) v(xdut.xanalog.xdac.kick) v(xdut.xanalog.vbp) v(xdut.xanalog.vbu)
.endc

.end
