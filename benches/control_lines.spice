* Static control lines for the analog core at DEM state {state} and trim code {code},
* each driven at vdda level through 1 kOhm as a level shifter's output would be.

.param uxbit0={(floor(state/2)*2 != state) ? (state != 0) : (state == 0)}
.param uxbit1={(floor(state/2)*2 != state) ? (state != 1) : (state == 1)}
.param uxbit2={(floor(state/2)*2 != state) ? (state != 2) : (state == 2)}
.param uxbit3={(floor(state/2)*2 != state) ? (state != 3) : (state == 3)}
.param uxbit4={(floor(state/2)*2 != state) ? (state != 4) : (state == 4)}
.param uxbit5={(floor(state/2)*2 != state) ? (state != 5) : (state == 5)}
.param sidebit={floor(state/2)*2 == state}

vux0 ux0_drive 0 {vdd*uxbit0}
vux1 ux1_drive 0 {vdd*uxbit1}
vux2 ux2_drive 0 {vdd*uxbit2}
vux3 ux3_drive 0 {vdd*uxbit3}
vux4 ux4_drive 0 {vdd*uxbit4}
vux5 ux5_drive 0 {vdd*uxbit5}
vuxb0 uxb0_drive 0 {vdd*(1-uxbit0)}
vuxb1 uxb1_drive 0 {vdd*(1-uxbit1)}
vuxb2 uxb2_drive 0 {vdd*(1-uxbit2)}
vuxb3 uxb3_drive 0 {vdd*(1-uxbit3)}
vuxb4 uxb4_drive 0 {vdd*(1-uxbit4)}
vuxb5 uxb5_drive 0 {vdd*(1-uxbit5)}
vsx sx_drive 0 {vdd*sidebit}
vsxb sxb_drive 0 {vdd*(1-sidebit)}
rux0 ux0_drive ux0 1k
rux1 ux1_drive ux1 1k
rux2 ux2_drive ux2 1k
rux3 ux3_drive ux3 1k
rux4 ux4_drive ux4 1k
rux5 ux5_drive ux5 1k
ruxb0 uxb0_drive uxb0 1k
ruxb1 uxb1_drive uxb1 1k
ruxb2 uxb2_drive uxb2 1k
ruxb3 uxb3_drive uxb3 1k
ruxb4 uxb4_drive uxb4 1k
ruxb5 uxb5_drive uxb5 1k
rsx sx_drive sx 1k
rsxb sxb_drive sxb 1k

* TRIM LINES
.param segments={floor(code/32)}
vseg0 seg0_drive 0 {vdd*(segments > 0)}
vsegb0 segb0_drive 0 {vdd*(segments <= 0)}
rseg0 seg0_drive seg0 1k
rsegb0 segb0_drive segb0 1k
vseg1 seg1_drive 0 {vdd*(segments > 1)}
vsegb1 segb1_drive 0 {vdd*(segments <= 1)}
rseg1 seg1_drive seg1 1k
rsegb1 segb1_drive segb1 1k
vseg2 seg2_drive 0 {vdd*(segments > 2)}
vsegb2 segb2_drive 0 {vdd*(segments <= 2)}
rseg2 seg2_drive seg2 1k
rsegb2 segb2_drive segb2 1k
vseg3 seg3_drive 0 {vdd*(segments > 3)}
vsegb3 segb3_drive 0 {vdd*(segments <= 3)}
rseg3 seg3_drive seg3 1k
rsegb3 segb3_drive segb3 1k
vseg4 seg4_drive 0 {vdd*(segments > 4)}
vsegb4 segb4_drive 0 {vdd*(segments <= 4)}
rseg4 seg4_drive seg4 1k
rsegb4 segb4_drive segb4 1k
vseg5 seg5_drive 0 {vdd*(segments > 5)}
vsegb5 segb5_drive 0 {vdd*(segments <= 5)}
rseg5 seg5_drive seg5 1k
rsegb5 segb5_drive segb5 1k
vseg6 seg6_drive 0 {vdd*(segments > 6)}
vsegb6 segb6_drive 0 {vdd*(segments <= 6)}
rseg6 seg6_drive seg6 1k
rsegb6 segb6_drive segb6 1k
vseg7 seg7_drive 0 {vdd*(segments > 7)}
vsegb7 segb7_drive 0 {vdd*(segments <= 7)}
rseg7 seg7_drive seg7 1k
rsegb7 segb7_drive segb7 1k
vseg8 seg8_drive 0 {vdd*(segments > 8)}
vsegb8 segb8_drive 0 {vdd*(segments <= 8)}
rseg8 seg8_drive seg8 1k
rsegb8 segb8_drive segb8 1k
vseg9 seg9_drive 0 {vdd*(segments > 9)}
vsegb9 segb9_drive 0 {vdd*(segments <= 9)}
rseg9 seg9_drive seg9 1k
rsegb9 segb9_drive segb9 1k
vseg10 seg10_drive 0 {vdd*(segments > 10)}
vsegb10 segb10_drive 0 {vdd*(segments <= 10)}
rseg10 seg10_drive seg10 1k
rsegb10 segb10_drive segb10 1k
vseg11 seg11_drive 0 {vdd*(segments > 11)}
vsegb11 segb11_drive 0 {vdd*(segments <= 11)}
rseg11 seg11_drive seg11 1k
rsegb11 segb11_drive segb11 1k
vseg12 seg12_drive 0 {vdd*(segments > 12)}
vsegb12 segb12_drive 0 {vdd*(segments <= 12)}
rseg12 seg12_drive seg12 1k
rsegb12 segb12_drive segb12 1k
vseg13 seg13_drive 0 {vdd*(segments > 13)}
vsegb13 segb13_drive 0 {vdd*(segments <= 13)}
rseg13 seg13_drive seg13 1k
rsegb13 segb13_drive segb13 1k
vseg14 seg14_drive 0 {vdd*(segments > 14)}
vsegb14 segb14_drive 0 {vdd*(segments <= 14)}
rseg14 seg14_drive seg14 1k
rsegb14 segb14_drive segb14 1k
vbin0 bin0_drive 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vbinb0 binb0_drive 0 {vdd*(1-(floor(code/1) - 2*floor(code/2)))}
rbin0 bin0_drive bin0 1k
rbinb0 binb0_drive binb0 1k
vbin1 bin1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbinb1 binb1_drive 0 {vdd*(1-(floor(code/2) - 2*floor(code/4)))}
rbin1 bin1_drive bin1 1k
rbinb1 binb1_drive binb1 1k
vbin2 bin2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbinb2 binb2_drive 0 {vdd*(1-(floor(code/4) - 2*floor(code/8)))}
rbin2 bin2_drive bin2 1k
rbinb2 binb2_drive binb2 1k
vbin3 bin3_drive 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbinb3 binb3_drive 0 {vdd*(1-(floor(code/8) - 2*floor(code/16)))}
rbin3 bin3_drive bin3 1k
rbinb3 binb3_drive binb3 1k
vbin4 bin4_drive 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vbinb4 binb4_drive 0 {vdd*(1-(floor(code/16) - 2*floor(code/32)))}
rbin4 bin4_drive bin4 1k
rbinb4 binb4_drive binb4 1k
