* clock_fast: clk at 50 MHz with a one-cycle step strobe every 2 us, trim code 0

.include ../../spice/wastro.spice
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
* clk at 50 MHz with 0.2 ns edges through 100 Ohm, rising at every multiple of 20 ns.
* step is high for one cycle around the edges at 5 and 7 us, so the states change there.
vclk clk_drive 0 pulse(0 {vddd} 0 0.2n 0.2n 9.8n 20n)
rclk clk_drive clk 100
vreset reset_drive 0 pwl(0 0 0.5u 0 0.5002u {vddd})
rreset reset_drive rst_n 100
vstep step_drive 0 pulse(0 {vddd} 4.99u 0.2n 0.2n 19.8n 2u)
rstep step_drive step 100

* TRIM CODE 0, THE LOWEST UNIT CURRENT
rtrim0 trim0 vss 1k
rtrim1 trim1 vss 1k
rtrim2 trim2 vss 1k
rtrim3 trim3 vss 1k
rtrim4 trim4 vss 1k
rtrim5 trim5 vss 1k
rtrim6 trim6 vss 1k
rtrim7 trim7 vss 1k
rtrim8 trim8 vss 1k

* DEM STATE SAMPLING LOADS
xload0 state0 vss cap_cmim w=5u l=5u m=1
xload1 state1 vss cap_cmim w=5u l=5u m=1
xload2 state2 vss cap_cmim w=5u l=5u m=1

* states 1 and 2 whole, each read over its last 0.5 us before the next edge
.tran 1n 8.995u

.control
set num_threads=1
save v(vbe) v(vbe5) v(vss_sense) v(state0) v(state1) v(state2) i(vsupply) i(vlogic)
run
let supply_ua = -1e6 * i(vsupply)
let logic_ua = -1e6 * i(vlogic)
meas tran idd_ua avg supply_ua from=1u to=8.99u
meas tran idd_logic_ua avg logic_ua from=1u to=8.99u
let dvbe_now = v(vbe5) - v(vbe)
let vbe_now = v(vbe) - v(vss_sense)
wrdata clock.dat dvbe_now vbe_now v(state0) v(state1) v(state2)
.endc

.end
