* dip_core: the analog core alone through a vdda dip, control lines following vdda as the shifters' outputs do

.include ../../spice/wastro.spice
.param vdd=3.3 dip=1.0
.param fall_start=2u fall=1u hold=5u ramp=1u
.param low_time={hold}
.param ramp_start={fall_start+fall+low_time}

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
vsupply supply 0 dc {vdd} pwl(0 {vdd} {fall_start} {vdd} {fall_start+fall} {dip} {ramp_start} {dip} {ramp_start+ramp} {vdd})
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

* STATE 0 AND CODE 175 AT THE SHIFTERS' OUTPUTS
rux0 vdda ux0 1k
rux1 vss ux1 1k
rux2 vss ux2 1k
rux3 vss ux3 1k
rux4 vss ux4 1k
rux5 vss ux5 1k
ruxb0 vss uxb0 1k
ruxb1 vdda uxb1 1k
ruxb2 vdda uxb2 1k
ruxb3 vdda uxb3 1k
ruxb4 vdda uxb4 1k
ruxb5 vdda uxb5 1k
rsx vdda sx 1k
rsxb vss sxb 1k
rseg0 vdda seg0 1k
rseg1 vdda seg1 1k
rseg2 vdda seg2 1k
rseg3 vdda seg3 1k
rseg4 vdda seg4 1k
rseg5 vss seg5 1k
rseg6 vss seg6 1k
rseg7 vss seg7 1k
rseg8 vss seg8 1k
rseg9 vss seg9 1k
rseg10 vss seg10 1k
rseg11 vss seg11 1k
rseg12 vss seg12 1k
rseg13 vss seg13 1k
rseg14 vss seg14 1k
rsegb0 vss segb0 1k
rsegb1 vss segb1 1k
rsegb2 vss segb2 1k
rsegb3 vss segb3 1k
rsegb4 vss segb4 1k
rsegb5 vdda segb5 1k
rsegb6 vdda segb6 1k
rsegb7 vdda segb7 1k
rsegb8 vdda segb8 1k
rsegb9 vdda segb9 1k
rsegb10 vdda segb10 1k
rsegb11 vdda segb11 1k
rsegb12 vdda segb12 1k
rsegb13 vdda segb13 1k
rsegb14 vdda segb14 1k
rbin0 vdda bin0 1k
rbin1 vdda bin1 1k
rbin2 vdda bin2 1k
rbin3 vdda bin3 1k
rbin4 vss bin4 1k
rbinb0 vss binb0 1k
rbinb1 vss binb1 1k
rbinb2 vss binb2 1k
rbinb3 vss binb3 1k
rbinb4 vdda binb4 1k

.tran 10n {ramp_start+ramp+25u} 0 5n

.control
set num_threads=1
op
let dvbe = v(vbe5) - v(vbe)
let supply_current = -i(vsupply)
print dvbe supply_current > running.txt
run
let dvbe_now = v(vbe5) - v(vbe)
wrdata dip.dat dvbe_now v(vdda) v(xdut.xdac.vbn) v(xdut.xdac.kick) v(xdut.vbp) v(xdut.vbu)
.endc

.end
