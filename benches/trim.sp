* trim: every trim code as a DC sweep at 27 C, DEM state 0

.include ../spice/wastro.spice
.include ../spice/wastro_constants.spice
.param vdd=3.3 vddd=1.2 code=0 state=0

* ANALOG CORE
xdut vdda vss ux0 ux1 ux2 ux3 ux4 ux5 uxb0 uxb1 uxb2 uxb3 uxb4 uxb5 sx sxb
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14
+ segb0 segb1 segb2 segb3 segb4 segb5 segb6 segb7 segb8 segb9 segb10 segb11 segb12 segb13 segb14
+ bin0 bin1 bin2 bin3 bin4 binb0 binb1 binb2 binb3 binb4
+ vbe vbe5 vss_sense wastro_analog

* SUPPLY
* 1 Ohm source with the rail's decoupling
vsupply supply 0 dc {vdd}
rsupply supply vdda 1
cdecouple vdda vss 100p
vground vss 0 0

* ADC SAMPLING CAPACITORS
xadc1 vbe vss cap_cmim w=40u l=25u m=1
xadc2 vbe5 vss cap_cmim w=40u l=25u m=1

* DEM STATE 0 LINES
.param uxbit0=1 uxbit1=0 uxbit2=0 uxbit3=0 uxbit4=0 uxbit5=0
vux0 ux0_drive 0 {vdd*uxbit0}
vuxb0 uxb0_drive 0 {vdd*(1-uxbit0)}
rux0 ux0_drive ux0 1k
ruxb0 uxb0_drive uxb0 1k
vux1 ux1_drive 0 {vdd*uxbit1}
vuxb1 uxb1_drive 0 {vdd*(1-uxbit1)}
rux1 ux1_drive ux1 1k
ruxb1 uxb1_drive uxb1 1k
vux2 ux2_drive 0 {vdd*uxbit2}
vuxb2 uxb2_drive 0 {vdd*(1-uxbit2)}
rux2 ux2_drive ux2 1k
ruxb2 uxb2_drive uxb2 1k
vux3 ux3_drive 0 {vdd*uxbit3}
vuxb3 uxb3_drive 0 {vdd*(1-uxbit3)}
rux3 ux3_drive ux3 1k
ruxb3 uxb3_drive uxb3 1k
vux4 ux4_drive 0 {vdd*uxbit4}
vuxb4 uxb4_drive 0 {vdd*(1-uxbit4)}
rux4 ux4_drive ux4 1k
ruxb4 uxb4_drive uxb4 1k
vux5 ux5_drive 0 {vdd*uxbit5}
vuxb5 uxb5_drive 0 {vdd*(1-uxbit5)}
rux5 ux5_drive ux5 1k
ruxb5 uxb5_drive uxb5 1k
vsx sx_drive 0 {vdd}
vsxb sxb_drive 0 0
rsx sx_drive sx 1k
rsxb sxb_drive sxb 1k

* TRIM LINES FROM THE SWEPT CODE
* The code source is swept by .dc, and each line follows its bit through 1 kOhm.
vcode code_value 0 0
rcode code_value 0 1meg
bseg0 seg0_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 0 ? 1 : 0)
bsegb0 segb0_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 0 ? 0 : 1)
rseg0 seg0_drive seg0 1k
rsegb0 segb0_drive segb0 1k
bseg1 seg1_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 1 ? 1 : 0)
bsegb1 segb1_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 1 ? 0 : 1)
rseg1 seg1_drive seg1 1k
rsegb1 segb1_drive segb1 1k
bseg2 seg2_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 2 ? 1 : 0)
bsegb2 segb2_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 2 ? 0 : 1)
rseg2 seg2_drive seg2 1k
rsegb2 segb2_drive segb2 1k
bseg3 seg3_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 3 ? 1 : 0)
bsegb3 segb3_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 3 ? 0 : 1)
rseg3 seg3_drive seg3 1k
rsegb3 segb3_drive segb3 1k
bseg4 seg4_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 4 ? 1 : 0)
bsegb4 segb4_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 4 ? 0 : 1)
rseg4 seg4_drive seg4 1k
rsegb4 segb4_drive segb4 1k
bseg5 seg5_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 5 ? 1 : 0)
bsegb5 segb5_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 5 ? 0 : 1)
rseg5 seg5_drive seg5 1k
rsegb5 segb5_drive segb5 1k
bseg6 seg6_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 6 ? 1 : 0)
bsegb6 segb6_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 6 ? 0 : 1)
rseg6 seg6_drive seg6 1k
rsegb6 segb6_drive segb6 1k
bseg7 seg7_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 7 ? 1 : 0)
bsegb7 segb7_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 7 ? 0 : 1)
rseg7 seg7_drive seg7 1k
rsegb7 segb7_drive segb7 1k
bseg8 seg8_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 8 ? 1 : 0)
bsegb8 segb8_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 8 ? 0 : 1)
rseg8 seg8_drive seg8 1k
rsegb8 segb8_drive segb8 1k
bseg9 seg9_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 9 ? 1 : 0)
bsegb9 segb9_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 9 ? 0 : 1)
rseg9 seg9_drive seg9 1k
rsegb9 segb9_drive segb9 1k
bseg10 seg10_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 10 ? 1 : 0)
bsegb10 segb10_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 10 ? 0 : 1)
rseg10 seg10_drive seg10 1k
rsegb10 segb10_drive segb10 1k
bseg11 seg11_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 11 ? 1 : 0)
bsegb11 segb11_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 11 ? 0 : 1)
rseg11 seg11_drive seg11 1k
rsegb11 segb11_drive segb11 1k
bseg12 seg12_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 12 ? 1 : 0)
bsegb12 segb12_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 12 ? 0 : 1)
rseg12 seg12_drive seg12 1k
rsegb12 segb12_drive segb12 1k
bseg13 seg13_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 13 ? 1 : 0)
bsegb13 segb13_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 13 ? 0 : 1)
rseg13 seg13_drive seg13 1k
rsegb13 segb13_drive segb13 1k
bseg14 seg14_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 14 ? 1 : 0)
bsegb14 segb14_drive 0 v={vdd}*(floor((v(code_value)+0.25)/32) > 14 ? 0 : 1)
rseg14 seg14_drive seg14 1k
rsegb14 segb14_drive segb14 1k
bbin0 bin0_drive 0 v={vdd}*(floor((v(code_value)+0.25)/1) - 2*floor((v(code_value)+0.25)/2))
bbinb0 binb0_drive 0 v={vdd}*(1-(floor((v(code_value)+0.25)/1) - 2*floor((v(code_value)+0.25)/2)))
rbin0 bin0_drive bin0 1k
rbinb0 binb0_drive binb0 1k
bbin1 bin1_drive 0 v={vdd}*(floor((v(code_value)+0.25)/2) - 2*floor((v(code_value)+0.25)/4))
bbinb1 binb1_drive 0 v={vdd}*(1-(floor((v(code_value)+0.25)/2) - 2*floor((v(code_value)+0.25)/4)))
rbin1 bin1_drive bin1 1k
rbinb1 binb1_drive binb1 1k
bbin2 bin2_drive 0 v={vdd}*(floor((v(code_value)+0.25)/4) - 2*floor((v(code_value)+0.25)/8))
bbinb2 binb2_drive 0 v={vdd}*(1-(floor((v(code_value)+0.25)/4) - 2*floor((v(code_value)+0.25)/8)))
rbin2 bin2_drive bin2 1k
rbinb2 binb2_drive binb2 1k
bbin3 bin3_drive 0 v={vdd}*(floor((v(code_value)+0.25)/8) - 2*floor((v(code_value)+0.25)/16))
bbinb3 binb3_drive 0 v={vdd}*(1-(floor((v(code_value)+0.25)/8) - 2*floor((v(code_value)+0.25)/16)))
rbin3 bin3_drive bin3 1k
rbinb3 binb3_drive binb3 1k
bbin4 bin4_drive 0 v={vdd}*(floor((v(code_value)+0.25)/16) - 2*floor((v(code_value)+0.25)/32))
bbinb4 binb4_drive 0 v={vdd}*(1-(floor((v(code_value)+0.25)/16) - 2*floor((v(code_value)+0.25)/32)))
rbin4 bin4_drive bin4 1k
rbinb4 binb4_drive binb4 1k

* PRODUCT CONSTANTS AS NODES
* The control block reads the reading constants from these nodes.
balpha alpha_value 0 v={alpha}
ralpha alpha_value 0 1meg
bmap0 map0_value 0 v={map0}
rmap0 map0_value 0 1meg
bmap1 map1_value 0 v={map1}
rmap1 map1_value 0 1meg
bmap2 map2_value 0 v={map2}
rmap2 map2_value 0 1meg

.control
set num_threads=1
dc vcode 0 511 1
let vbe_now = v(vbe) - v(vss_sense)
let dvbe_now = v(vbe5) - v(vbe)
if length(vbe_now) ne 512
  echo "error: the sweep gave $&length(vbe_now) points, not 512"
  quit
end
let alpha = v(alpha_value)[0]
let ratio = alpha * dvbe_now / (vbe_now + alpha * dvbe_now)
let readings = v(map0_value)[0] + v(map1_value)[0] * ratio + v(map2_value)[0] * ratio * ratio
let steps = abs(readings[1,511] - readings[0,510])
let step_c = vecmax(steps)
let range_mv = 1000 * (vbe_now[511] - vbe_now[0])
let step_low_c = readings[1] - readings[0]
print step_c range_mv step_low_c
.endc

.end
