* Static control lines for the analog core at DEM state {state} and trim code {code},
* each following vdda through 1 kOhm, as a level shifter's output does.

.param uxbit0={(floor(state/2)*2 != state) ? (state != 0) : (state == 0)}
.param uxbit1={(floor(state/2)*2 != state) ? (state != 1) : (state == 1)}
.param uxbit2={(floor(state/2)*2 != state) ? (state != 2) : (state == 2)}
.param uxbit3={(floor(state/2)*2 != state) ? (state != 3) : (state == 3)}
.param uxbit4={(floor(state/2)*2 != state) ? (state != 4) : (state == 4)}
.param uxbit5={(floor(state/2)*2 != state) ? (state != 5) : (state == 5)}
.param sidebit={floor(state/2)*2 == state}

eux0 ux0_drive 0 vdda 0 {uxbit0}
eux1 ux1_drive 0 vdda 0 {uxbit1}
eux2 ux2_drive 0 vdda 0 {uxbit2}
eux3 ux3_drive 0 vdda 0 {uxbit3}
eux4 ux4_drive 0 vdda 0 {uxbit4}
eux5 ux5_drive 0 vdda 0 {uxbit5}
euxb0 uxb0_drive 0 vdda 0 {(1-uxbit0)}
euxb1 uxb1_drive 0 vdda 0 {(1-uxbit1)}
euxb2 uxb2_drive 0 vdda 0 {(1-uxbit2)}
euxb3 uxb3_drive 0 vdda 0 {(1-uxbit3)}
euxb4 uxb4_drive 0 vdda 0 {(1-uxbit4)}
euxb5 uxb5_drive 0 vdda 0 {(1-uxbit5)}
esx sx_drive 0 vdda 0 {sidebit}
esxb sxb_drive 0 vdda 0 {(1-sidebit)}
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
eseg0 seg0_drive 0 vdda 0 {(segments > 0)}
esegb0 segb0_drive 0 vdda 0 {(segments <= 0)}
rseg0 seg0_drive seg0 1k
rsegb0 segb0_drive segb0 1k
eseg1 seg1_drive 0 vdda 0 {(segments > 1)}
esegb1 segb1_drive 0 vdda 0 {(segments <= 1)}
rseg1 seg1_drive seg1 1k
rsegb1 segb1_drive segb1 1k
eseg2 seg2_drive 0 vdda 0 {(segments > 2)}
esegb2 segb2_drive 0 vdda 0 {(segments <= 2)}
rseg2 seg2_drive seg2 1k
rsegb2 segb2_drive segb2 1k
eseg3 seg3_drive 0 vdda 0 {(segments > 3)}
esegb3 segb3_drive 0 vdda 0 {(segments <= 3)}
rseg3 seg3_drive seg3 1k
rsegb3 segb3_drive segb3 1k
eseg4 seg4_drive 0 vdda 0 {(segments > 4)}
esegb4 segb4_drive 0 vdda 0 {(segments <= 4)}
rseg4 seg4_drive seg4 1k
rsegb4 segb4_drive segb4 1k
eseg5 seg5_drive 0 vdda 0 {(segments > 5)}
esegb5 segb5_drive 0 vdda 0 {(segments <= 5)}
rseg5 seg5_drive seg5 1k
rsegb5 segb5_drive segb5 1k
eseg6 seg6_drive 0 vdda 0 {(segments > 6)}
esegb6 segb6_drive 0 vdda 0 {(segments <= 6)}
rseg6 seg6_drive seg6 1k
rsegb6 segb6_drive segb6 1k
eseg7 seg7_drive 0 vdda 0 {(segments > 7)}
esegb7 segb7_drive 0 vdda 0 {(segments <= 7)}
rseg7 seg7_drive seg7 1k
rsegb7 segb7_drive segb7 1k
eseg8 seg8_drive 0 vdda 0 {(segments > 8)}
esegb8 segb8_drive 0 vdda 0 {(segments <= 8)}
rseg8 seg8_drive seg8 1k
rsegb8 segb8_drive segb8 1k
eseg9 seg9_drive 0 vdda 0 {(segments > 9)}
esegb9 segb9_drive 0 vdda 0 {(segments <= 9)}
rseg9 seg9_drive seg9 1k
rsegb9 segb9_drive segb9 1k
eseg10 seg10_drive 0 vdda 0 {(segments > 10)}
esegb10 segb10_drive 0 vdda 0 {(segments <= 10)}
rseg10 seg10_drive seg10 1k
rsegb10 segb10_drive segb10 1k
eseg11 seg11_drive 0 vdda 0 {(segments > 11)}
esegb11 segb11_drive 0 vdda 0 {(segments <= 11)}
rseg11 seg11_drive seg11 1k
rsegb11 segb11_drive segb11 1k
eseg12 seg12_drive 0 vdda 0 {(segments > 12)}
esegb12 segb12_drive 0 vdda 0 {(segments <= 12)}
rseg12 seg12_drive seg12 1k
rsegb12 segb12_drive segb12 1k
eseg13 seg13_drive 0 vdda 0 {(segments > 13)}
esegb13 segb13_drive 0 vdda 0 {(segments <= 13)}
rseg13 seg13_drive seg13 1k
rsegb13 segb13_drive segb13 1k
eseg14 seg14_drive 0 vdda 0 {(segments > 14)}
esegb14 segb14_drive 0 vdda 0 {(segments <= 14)}
rseg14 seg14_drive seg14 1k
rsegb14 segb14_drive segb14 1k
ebin0 bin0_drive 0 vdda 0 {(floor(code/1) - 2*floor(code/2))}
ebinb0 binb0_drive 0 vdda 0 {(1-(floor(code/1) - 2*floor(code/2)))}
rbin0 bin0_drive bin0 1k
rbinb0 binb0_drive binb0 1k
ebin1 bin1_drive 0 vdda 0 {(floor(code/2) - 2*floor(code/4))}
ebinb1 binb1_drive 0 vdda 0 {(1-(floor(code/2) - 2*floor(code/4)))}
rbin1 bin1_drive bin1 1k
rbinb1 binb1_drive binb1 1k
ebin2 bin2_drive 0 vdda 0 {(floor(code/4) - 2*floor(code/8))}
ebinb2 binb2_drive 0 vdda 0 {(1-(floor(code/4) - 2*floor(code/8)))}
rbin2 bin2_drive bin2 1k
rbinb2 binb2_drive binb2 1k
ebin3 bin3_drive 0 vdda 0 {(floor(code/8) - 2*floor(code/16))}
ebinb3 binb3_drive 0 vdda 0 {(1-(floor(code/8) - 2*floor(code/16)))}
rbin3 bin3_drive bin3 1k
rbinb3 binb3_drive binb3 1k
ebin4 bin4_drive 0 vdda 0 {(floor(code/16) - 2*floor(code/32))}
ebinb4 binb4_drive 0 vdda 0 {(1-(floor(code/16) - 2*floor(code/32)))}
rbin4 bin4_drive bin4 1k
rbinb4 binb4_drive binb4 1k
