* sequence: vddd ramps {delay} after vdda, both with one ramp, rst_n released once both are up

.include ../../spice/wastro.spice
.param vdd=3.3 vddd=1.2 ramp=1u delay=0
.param shift={delay}
.param vdda_start={1u + max(-shift, 0)}
.param vddd_start={vdda_start + shift}
.param release={max(vdda_start, vddd_start) + ramp + 1u}

* MACRO
xdut vdda vddd vss clk rst_n step trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ state0 state1 state2 first vbe vbe5 vss_sense wastro

* SUPPLIES
* 1 Ohm sources with the rails' decoupling
* The dc values give the running operating point; the transient starts from both ramps.
vsupply supply 0 dc {vdd} pwl(0 0 {vdda_start} 0 {vdda_start+ramp} {vdd})
rsupply supply vdda 1
cdecouple vdda vss 100p
vlogic logic_supply 0 dc {vddd} pwl(0 0 {vddd_start} 0 {vddd_start+ramp} {vddd})
rlogic logic_supply vddd 1
cdecouple_logic vddd vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

* CONTROLLER
* clk and step held low; rst_n released 1 us after the later supply, 0.2 ns edge through 100 Ohm
rclk clk vss 100
rstep step vss 100
vreset reset_drive 0 dc {vddd} pwl(0 0 {release} 0 {release+0.2n} {vddd})
rreset reset_drive rst_n 100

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

* Steps of ramp/200 for the 1 us ramp and 50 ns for the slow one; the run stops 25 us after the release.
* backward Euler, as in the startup bench, against the npn13G2 timestep fault
.option maxord=1
.tran 10n {release+25u} 0 {min(ramp/200, 50n)}

.control
set num_threads=1
op
let dvbe = v(vbe5) - v(vbe)
let supply_current = -i(vsupply)
print dvbe supply_current > running.txt
save v(vdda) v(vddd) v(vbe) v(vbe5) v(xdut.hold) v(xdut.ux0) v(xdut.ux1) v(xdut.ux2) v(xdut.ux3) 
save v(xdut.ux4) v(xdut.ux5) v(xdut.uxb0) v(xdut.uxb1) v(xdut.uxb2) v(xdut.uxb3) v(xdut.uxb4) 
save v(xdut.uxb5) v(xdut.sx) v(xdut.sxb) v(xdut.seg0) v(xdut.seg1) v(xdut.seg2) v(xdut.seg3) 
save v(xdut.seg4) v(xdut.seg5) v(xdut.seg6) v(xdut.seg7) v(xdut.seg8) v(xdut.seg9) v(xdut.seg10) 
save v(xdut.seg11) v(xdut.seg12) v(xdut.seg13) v(xdut.seg14) v(xdut.segb0) v(xdut.segb1) 
save v(xdut.segb2) v(xdut.segb3) v(xdut.segb4) v(xdut.segb5) v(xdut.segb6) v(xdut.segb7) 
save v(xdut.segb8) v(xdut.segb9) v(xdut.segb10) v(xdut.segb11) v(xdut.segb12) v(xdut.segb13) 
save v(xdut.segb14) v(xdut.bin0) v(xdut.bin1) v(xdut.bin2) v(xdut.bin3) v(xdut.bin4) v(xdut.binb0) 
save v(xdut.binb1) v(xdut.binb2) v(xdut.binb3) v(xdut.binb4)
run

* DETECTOR TRIP
* Only where vddd rises after vdda; with vddd first the hold never rises and the measure fails.
* The measures sit here because .meas lines in a batch deck rerun the transient.
let last = length(v(vdda)) - 1
let half_vdda = v(vdda)[last] / 2
meas tran trip_vddd_v find v(vddd) when v(xdut.hold)=$&half_vdda fall=1

let dvbe_now = v(vbe5) - v(vbe)
wrdata sequence.dat dvbe_now v(vdda) v(vddd) v(xdut.hold)
wrdata lines.dat v(vdda) v(xdut.ux0) v(xdut.ux1) v(xdut.ux2) v(xdut.ux3) v(xdut.ux4) v(xdut.ux5) v(xdut.uxb0) v(xdut.uxb1) v(xdut.uxb2) v(xdut.uxb3) v(xdut.uxb4) v(xdut.uxb5) v(xdut.sx) v(xdut.sxb) v(xdut.seg0) v(xdut.seg1) v(xdut.seg2) v(xdut.seg3) v(xdut.seg4) v(xdut.seg5) v(xdut.seg6) v(xdut.seg7) v(xdut.seg8) v(xdut.seg9) v(xdut.seg10) v(xdut.seg11) v(xdut.seg12) v(xdut.seg13) v(xdut.seg14) v(xdut.segb0) v(xdut.segb1) v(xdut.segb2) v(xdut.segb3) v(xdut.segb4) v(xdut.segb5) v(xdut.segb6) v(xdut.segb7) v(xdut.segb8) v(xdut.segb9) v(xdut.segb10) v(xdut.segb11) v(xdut.segb12) v(xdut.segb13) v(xdut.segb14) v(xdut.bin0) v(xdut.bin1) v(xdut.bin2) v(xdut.bin3) v(xdut.bin4) v(xdut.binb0) v(xdut.binb1) v(xdut.binb2) v(xdut.binb3) v(xdut.binb4)
.endc

.end
