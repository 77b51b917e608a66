v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=vbu}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=vbuc}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ux0}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=ux1}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=ux2}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=ux3}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=ux4}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=ux5}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=uxb0}
C {ipin.sym} -400 -380 0 0 {name=p12 lab=uxb1}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=uxb2}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=uxb3}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=uxb4}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=uxb5}
C {iopin.sym} -400 -280 0 0 {name=p17 lab=x}
C {iopin.sym} -400 -260 0 0 {name=p18 lab=xm}
C {iopin.sym} -400 -240 0 0 {name=p19 lab=y}
C {iopin.sym} -400 -220 0 0 {name=p20 lab=ym}
C {iopin.sym} -400 -200 0 0 {name=p21 lab=e}
T {UNIT SOURCES AND STEERING} 0 -720 0 0 0.2 0.2 {}
T {SECOND HALVES: every device is two W=1u halves, drawn 0 to 5 then 5 to 0 about the row centre} 0 -1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1300 0 0 {name=MU0B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1270 0 1 {name=l22b lab=cas0}
C {lab_pin.sym} -20 -1300 0 0 {name=l23b lab=vbu}
C {lab_pin.sym} 20 -1330 0 1 {name=l24b lab=vdda}
C {lab_pin.sym} 20 -1300 0 1 {name=l25b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1180 0 0 {name=MC0B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1150 0 1 {name=l26b lab=unit0}
C {lab_pin.sym} -20 -1180 0 0 {name=l27b lab=vbuc}
C {lab_pin.sym} 20 -1210 0 1 {name=l28b lab=cas0}
C {lab_pin.sym} 20 -1180 0 1 {name=l29b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -1040 0 0 {name=MSX0B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -1010 0 1 {name=l30b lab=x}
C {lab_pin.sym} -80 -1040 0 0 {name=l31b lab=uxb0}
C {lab_pin.sym} -40 -1070 0 1 {name=l32b lab=unit0}
C {lab_pin.sym} -40 -1040 0 1 {name=l33b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -1040 0 0 {name=MSY0B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -1010 0 1 {name=l34b lab=y}
C {lab_pin.sym} 60 -1040 0 0 {name=l35b lab=ux0}
C {lab_pin.sym} 100 -1070 0 1 {name=l36b lab=unit0}
C {lab_pin.sym} 100 -1040 0 1 {name=l37b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1300 0 0 {name=MU1B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1270 0 1 {name=l38b lab=cas1}
C {lab_pin.sym} 280 -1300 0 0 {name=l39b lab=vbu}
C {lab_pin.sym} 320 -1330 0 1 {name=l40b lab=vdda}
C {lab_pin.sym} 320 -1300 0 1 {name=l41b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1180 0 0 {name=MC1B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1150 0 1 {name=l42b lab=unit1}
C {lab_pin.sym} 280 -1180 0 0 {name=l43b lab=vbuc}
C {lab_pin.sym} 320 -1210 0 1 {name=l44b lab=cas1}
C {lab_pin.sym} 320 -1180 0 1 {name=l45b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -1040 0 0 {name=MSX1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -1010 0 1 {name=l46b lab=x}
C {lab_pin.sym} 220 -1040 0 0 {name=l47b lab=uxb1}
C {lab_pin.sym} 260 -1070 0 1 {name=l48b lab=unit1}
C {lab_pin.sym} 260 -1040 0 1 {name=l49b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -1040 0 0 {name=MSY1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -1010 0 1 {name=l50b lab=y}
C {lab_pin.sym} 360 -1040 0 0 {name=l51b lab=ux1}
C {lab_pin.sym} 400 -1070 0 1 {name=l52b lab=unit1}
C {lab_pin.sym} 400 -1040 0 1 {name=l53b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1300 0 0 {name=MU2B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1270 0 1 {name=l54b lab=cas2}
C {lab_pin.sym} 580 -1300 0 0 {name=l55b lab=vbu}
C {lab_pin.sym} 620 -1330 0 1 {name=l56b lab=vdda}
C {lab_pin.sym} 620 -1300 0 1 {name=l57b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -1180 0 0 {name=MC2B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -1150 0 1 {name=l58b lab=unit2}
C {lab_pin.sym} 580 -1180 0 0 {name=l59b lab=vbuc}
C {lab_pin.sym} 620 -1210 0 1 {name=l60b lab=cas2}
C {lab_pin.sym} 620 -1180 0 1 {name=l61b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -1040 0 0 {name=MSX2B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -1010 0 1 {name=l62b lab=x}
C {lab_pin.sym} 520 -1040 0 0 {name=l63b lab=uxb2}
C {lab_pin.sym} 560 -1070 0 1 {name=l64b lab=unit2}
C {lab_pin.sym} 560 -1040 0 1 {name=l65b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -1040 0 0 {name=MSY2B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -1010 0 1 {name=l66b lab=y}
C {lab_pin.sym} 660 -1040 0 0 {name=l67b lab=ux2}
C {lab_pin.sym} 700 -1070 0 1 {name=l68b lab=unit2}
C {lab_pin.sym} 700 -1040 0 1 {name=l69b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1300 0 0 {name=MU3B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1270 0 1 {name=l70b lab=cas3}
C {lab_pin.sym} 880 -1300 0 0 {name=l71b lab=vbu}
C {lab_pin.sym} 920 -1330 0 1 {name=l72b lab=vdda}
C {lab_pin.sym} 920 -1300 0 1 {name=l73b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1180 0 0 {name=MC3B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1150 0 1 {name=l74b lab=unit3}
C {lab_pin.sym} 880 -1180 0 0 {name=l75b lab=vbuc}
C {lab_pin.sym} 920 -1210 0 1 {name=l76b lab=cas3}
C {lab_pin.sym} 920 -1180 0 1 {name=l77b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -1040 0 0 {name=MSX3B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -1010 0 1 {name=l78b lab=x}
C {lab_pin.sym} 820 -1040 0 0 {name=l79b lab=uxb3}
C {lab_pin.sym} 860 -1070 0 1 {name=l80b lab=unit3}
C {lab_pin.sym} 860 -1040 0 1 {name=l81b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -1040 0 0 {name=MSY3B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -1010 0 1 {name=l82b lab=y}
C {lab_pin.sym} 960 -1040 0 0 {name=l83b lab=ux3}
C {lab_pin.sym} 1000 -1070 0 1 {name=l84b lab=unit3}
C {lab_pin.sym} 1000 -1040 0 1 {name=l85b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1300 0 0 {name=MU4B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1270 0 1 {name=l86b lab=cas4}
C {lab_pin.sym} 1180 -1300 0 0 {name=l87b lab=vbu}
C {lab_pin.sym} 1220 -1330 0 1 {name=l88b lab=vdda}
C {lab_pin.sym} 1220 -1300 0 1 {name=l89b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1180 0 0 {name=MC4B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1150 0 1 {name=l90b lab=unit4}
C {lab_pin.sym} 1180 -1180 0 0 {name=l91b lab=vbuc}
C {lab_pin.sym} 1220 -1210 0 1 {name=l92b lab=cas4}
C {lab_pin.sym} 1220 -1180 0 1 {name=l93b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1040 0 0 {name=MSX4B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -1010 0 1 {name=l94b lab=x}
C {lab_pin.sym} 1120 -1040 0 0 {name=l95b lab=uxb4}
C {lab_pin.sym} 1160 -1070 0 1 {name=l96b lab=unit4}
C {lab_pin.sym} 1160 -1040 0 1 {name=l97b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -1040 0 0 {name=MSY4B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -1010 0 1 {name=l98b lab=y}
C {lab_pin.sym} 1260 -1040 0 0 {name=l99b lab=ux4}
C {lab_pin.sym} 1300 -1070 0 1 {name=l100b lab=unit4}
C {lab_pin.sym} 1300 -1040 0 1 {name=l101b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1300 0 0 {name=MU5B l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1270 0 1 {name=l102b lab=cas5}
C {lab_pin.sym} 1480 -1300 0 0 {name=l103b lab=vbu}
C {lab_pin.sym} 1520 -1330 0 1 {name=l104b lab=vdda}
C {lab_pin.sym} 1520 -1300 0 1 {name=l105b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -1180 0 0 {name=MC5B l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1150 0 1 {name=l106b lab=unit5}
C {lab_pin.sym} 1480 -1180 0 0 {name=l107b lab=vbuc}
C {lab_pin.sym} 1520 -1210 0 1 {name=l108b lab=cas5}
C {lab_pin.sym} 1520 -1180 0 1 {name=l109b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -1040 0 0 {name=MSX5B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -1010 0 1 {name=l110b lab=x}
C {lab_pin.sym} 1420 -1040 0 0 {name=l111b lab=uxb5}
C {lab_pin.sym} 1460 -1070 0 1 {name=l112b lab=unit5}
C {lab_pin.sym} 1460 -1040 0 1 {name=l113b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -1040 0 0 {name=MSY5B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -1010 0 1 {name=l114b lab=y}
C {lab_pin.sym} 1560 -1040 0 0 {name=l115b lab=ux5}
C {lab_pin.sym} 1600 -1070 0 1 {name=l116b lab=unit5}
C {lab_pin.sym} 1600 -1040 0 1 {name=l117b lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MU0A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l22 lab=cas0}
C {lab_pin.sym} -20 -600 0 0 {name=l23 lab=vbu}
C {lab_pin.sym} 20 -630 0 1 {name=l24 lab=vdda}
C {lab_pin.sym} 20 -600 0 1 {name=l25 lab=vdda}
T {L=8u: ro and matching} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MC0A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l26 lab=unit0}
C {lab_pin.sym} -20 -480 0 0 {name=l27 lab=vbuc}
C {lab_pin.sym} 20 -510 0 1 {name=l28 lab=cas0}
C {lab_pin.sym} 20 -480 0 1 {name=l29 lab=vdda}
T {L=2u cascode: keeps the 1:5 ratio off the side voltages} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -340 0 0 {name=MSX0A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -310 0 1 {name=l30 lab=x}
C {lab_pin.sym} -80 -340 0 0 {name=l31 lab=uxb0}
C {lab_pin.sym} -40 -370 0 1 {name=l32 lab=unit0}
C {lab_pin.sym} -40 -340 0 1 {name=l33 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -340 0 0 {name=MSY0A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -310 0 1 {name=l34 lab=y}
C {lab_pin.sym} 60 -340 0 0 {name=l35 lab=ux0}
C {lab_pin.sym} 100 -370 0 1 {name=l36 lab=unit0}
C {lab_pin.sym} 100 -340 0 1 {name=l37 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=MU1A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l38 lab=cas1}
C {lab_pin.sym} 280 -600 0 0 {name=l39 lab=vbu}
C {lab_pin.sym} 320 -630 0 1 {name=l40 lab=vdda}
C {lab_pin.sym} 320 -600 0 1 {name=l41 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -480 0 0 {name=MC1A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l42 lab=unit1}
C {lab_pin.sym} 280 -480 0 0 {name=l43 lab=vbuc}
C {lab_pin.sym} 320 -510 0 1 {name=l44 lab=cas1}
C {lab_pin.sym} 320 -480 0 1 {name=l45 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -340 0 0 {name=MSX1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -310 0 1 {name=l46 lab=x}
C {lab_pin.sym} 220 -340 0 0 {name=l47 lab=uxb1}
C {lab_pin.sym} 260 -370 0 1 {name=l48 lab=unit1}
C {lab_pin.sym} 260 -340 0 1 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -340 0 0 {name=MSY1A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -310 0 1 {name=l50 lab=y}
C {lab_pin.sym} 360 -340 0 0 {name=l51 lab=ux1}
C {lab_pin.sym} 400 -370 0 1 {name=l52 lab=unit1}
C {lab_pin.sym} 400 -340 0 1 {name=l53 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MU2A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l54 lab=cas2}
C {lab_pin.sym} 580 -600 0 0 {name=l55 lab=vbu}
C {lab_pin.sym} 620 -630 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} 620 -600 0 1 {name=l57 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=MC2A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l58 lab=unit2}
C {lab_pin.sym} 580 -480 0 0 {name=l59 lab=vbuc}
C {lab_pin.sym} 620 -510 0 1 {name=l60 lab=cas2}
C {lab_pin.sym} 620 -480 0 1 {name=l61 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -340 0 0 {name=MSX2A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -310 0 1 {name=l62 lab=x}
C {lab_pin.sym} 520 -340 0 0 {name=l63 lab=uxb2}
C {lab_pin.sym} 560 -370 0 1 {name=l64 lab=unit2}
C {lab_pin.sym} 560 -340 0 1 {name=l65 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -340 0 0 {name=MSY2A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -310 0 1 {name=l66 lab=y}
C {lab_pin.sym} 660 -340 0 0 {name=l67 lab=ux2}
C {lab_pin.sym} 700 -370 0 1 {name=l68 lab=unit2}
C {lab_pin.sym} 700 -340 0 1 {name=l69 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -600 0 0 {name=MU3A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l70 lab=cas3}
C {lab_pin.sym} 880 -600 0 0 {name=l71 lab=vbu}
C {lab_pin.sym} 920 -630 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 920 -600 0 1 {name=l73 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -480 0 0 {name=MC3A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l74 lab=unit3}
C {lab_pin.sym} 880 -480 0 0 {name=l75 lab=vbuc}
C {lab_pin.sym} 920 -510 0 1 {name=l76 lab=cas3}
C {lab_pin.sym} 920 -480 0 1 {name=l77 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -340 0 0 {name=MSX3A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -310 0 1 {name=l78 lab=x}
C {lab_pin.sym} 820 -340 0 0 {name=l79 lab=uxb3}
C {lab_pin.sym} 860 -370 0 1 {name=l80 lab=unit3}
C {lab_pin.sym} 860 -340 0 1 {name=l81 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -340 0 0 {name=MSY3A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -310 0 1 {name=l82 lab=y}
C {lab_pin.sym} 960 -340 0 0 {name=l83 lab=ux3}
C {lab_pin.sym} 1000 -370 0 1 {name=l84 lab=unit3}
C {lab_pin.sym} 1000 -340 0 1 {name=l85 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MU4A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l86 lab=cas4}
C {lab_pin.sym} 1180 -600 0 0 {name=l87 lab=vbu}
C {lab_pin.sym} 1220 -630 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 1220 -600 0 1 {name=l89 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -480 0 0 {name=MC4A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l90 lab=unit4}
C {lab_pin.sym} 1180 -480 0 0 {name=l91 lab=vbuc}
C {lab_pin.sym} 1220 -510 0 1 {name=l92 lab=cas4}
C {lab_pin.sym} 1220 -480 0 1 {name=l93 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -340 0 0 {name=MSX4A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -310 0 1 {name=l94 lab=x}
C {lab_pin.sym} 1120 -340 0 0 {name=l95 lab=uxb4}
C {lab_pin.sym} 1160 -370 0 1 {name=l96 lab=unit4}
C {lab_pin.sym} 1160 -340 0 1 {name=l97 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -340 0 0 {name=MSY4A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -310 0 1 {name=l98 lab=y}
C {lab_pin.sym} 1260 -340 0 0 {name=l99 lab=ux4}
C {lab_pin.sym} 1300 -370 0 1 {name=l100 lab=unit4}
C {lab_pin.sym} 1300 -340 0 1 {name=l101 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MU5A l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l102 lab=cas5}
C {lab_pin.sym} 1480 -600 0 0 {name=l103 lab=vbu}
C {lab_pin.sym} 1520 -630 0 1 {name=l104 lab=vdda}
C {lab_pin.sym} 1520 -600 0 1 {name=l105 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=MC5A l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l106 lab=unit5}
C {lab_pin.sym} 1480 -480 0 0 {name=l107 lab=vbuc}
C {lab_pin.sym} 1520 -510 0 1 {name=l108 lab=cas5}
C {lab_pin.sym} 1520 -480 0 1 {name=l109 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -340 0 0 {name=MSX5A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -310 0 1 {name=l110 lab=x}
C {lab_pin.sym} 1420 -340 0 0 {name=l111 lab=uxb5}
C {lab_pin.sym} 1460 -370 0 1 {name=l112 lab=unit5}
C {lab_pin.sym} 1460 -340 0 1 {name=l113 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -340 0 0 {name=MSY5A l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -310 0 1 {name=l114 lab=y}
C {lab_pin.sym} 1560 -340 0 0 {name=l115 lab=ux5}
C {lab_pin.sym} 1600 -370 0 1 {name=l116 lab=unit5}
C {lab_pin.sym} 1600 -340 0 1 {name=l117 lab=vdda}
T {W=2u L=0.5u switches, well at vdda: source near 1.4 V, cascode keeps 0.77 V at slow_cold} -60 -280 0 0 0.2 0.2 {}
T {NF CORRECTION} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -120 0 0 {name=RSX0 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -150 0 1 {name=l118s0a lab=x}
C {lab_pin.sym} 0 -90 0 1 {name=l118s0b lab=xs1}
C {sg13g2_pr/rsil.sym} 100 -120 0 0 {name=RSX1 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -150 0 1 {name=l118s1a lab=xs1}
C {lab_pin.sym} 100 -90 0 1 {name=l118s1b lab=xs2}
C {sg13g2_pr/rsil.sym} 200 -120 0 0 {name=RSX2 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -150 0 1 {name=l118s2a lab=xs2}
C {lab_pin.sym} 200 -90 0 1 {name=l118s2b lab=xs3}
C {sg13g2_pr/rsil.sym} 300 -120 0 0 {name=RSX3 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -150 0 1 {name=l118s3a lab=xs3}
C {lab_pin.sym} 300 -90 0 1 {name=l118s3b lab=xm}
T {2.43k rsil as four strips a side, interleaved with side Y in the drawn array: its +3100 ppm/K drop cancels the NF and VER error} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RPX w=4e-6 l=5.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l120 lab=xm}
C {lab_pin.sym} 0 30 0 1 {name=l121 lab=xd}
T {356 ohm rppd, W=4u so the contacts stay near 5 pct; length set on the extracted array} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 -120 0 0 {name=RSY0 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -150 0 1 {name=l122s0a lab=y}
C {lab_pin.sym} 500 -90 0 1 {name=l122s0b lab=ys1}
C {sg13g2_pr/rsil.sym} 600 -120 0 0 {name=RSY1 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -150 0 1 {name=l122s1a lab=ys1}
C {lab_pin.sym} 600 -90 0 1 {name=l122s1b lab=ys2}
C {sg13g2_pr/rsil.sym} 700 -120 0 0 {name=RSY2 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -150 0 1 {name=l122s2a lab=ys2}
C {lab_pin.sym} 700 -90 0 1 {name=l122s2b lab=ys3}
C {sg13g2_pr/rsil.sym} 800 -120 0 0 {name=RSY3 w=0.5e-6 l=43.925e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -150 0 1 {name=l122s3a lab=ys3}
C {lab_pin.sym} 800 -90 0 1 {name=l122s3b lab=ym}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RPY w=4e-6 l=5.22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 1 {name=l124 lab=ym}
C {lab_pin.sym} 500 30 0 1 {name=l125 lab=yd}
T {SIDE X} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QX0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l126 lab=xd}
C {lab_pin.sym} -20 200 0 0 {name=l127 lab=xd}
C {lab_pin.sym} 20 230 0 1 {name=l128 lab=e}
C {lab_pin.sym} 20 200 0 1 {name=l129 lab=vss}
T {Nx=1 each: area mismatch drawn per device} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 200 0 0 {name=QX1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 170 0 1 {name=l130 lab=xd}
C {lab_pin.sym} 140 200 0 0 {name=l131 lab=xd}
C {lab_pin.sym} 180 230 0 1 {name=l132 lab=e}
C {lab_pin.sym} 180 200 0 1 {name=l133 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 200 0 0 {name=QX2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 170 0 1 {name=l134 lab=xd}
C {lab_pin.sym} 300 200 0 0 {name=l135 lab=xd}
C {lab_pin.sym} 340 230 0 1 {name=l136 lab=e}
C {lab_pin.sym} 340 200 0 1 {name=l137 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=QX3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 170 0 1 {name=l138 lab=xd}
C {lab_pin.sym} 460 200 0 0 {name=l139 lab=xd}
C {lab_pin.sym} 500 230 0 1 {name=l140 lab=e}
C {lab_pin.sym} 500 200 0 1 {name=l141 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 200 0 0 {name=QX4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 170 0 1 {name=l142 lab=xd}
C {lab_pin.sym} 620 200 0 0 {name=l143 lab=xd}
C {lab_pin.sym} 660 230 0 1 {name=l144 lab=e}
C {lab_pin.sym} 660 200 0 1 {name=l145 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QX5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l146 lab=xd}
C {lab_pin.sym} 780 200 0 0 {name=l147 lab=xd}
C {lab_pin.sym} 820 230 0 1 {name=l148 lab=e}
C {lab_pin.sym} 820 200 0 1 {name=l149 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=QX6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 170 0 1 {name=l150 lab=xd}
C {lab_pin.sym} 940 200 0 0 {name=l151 lab=xd}
C {lab_pin.sym} 980 230 0 1 {name=l152 lab=e}
C {lab_pin.sym} 980 200 0 1 {name=l153 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 200 0 0 {name=QX7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 170 0 1 {name=l154 lab=xd}
C {lab_pin.sym} 1100 200 0 0 {name=l155 lab=xd}
C {lab_pin.sym} 1140 230 0 1 {name=l156 lab=e}
C {lab_pin.sym} 1140 200 0 1 {name=l157 lab=vss}
T {SIDE Y} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QY0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l158 lab=yd}
C {lab_pin.sym} -20 400 0 0 {name=l159 lab=yd}
C {lab_pin.sym} 20 430 0 1 {name=l160 lab=e}
C {lab_pin.sym} 20 400 0 1 {name=l161 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 400 0 0 {name=QY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 370 0 1 {name=l162 lab=yd}
C {lab_pin.sym} 140 400 0 0 {name=l163 lab=yd}
C {lab_pin.sym} 180 430 0 1 {name=l164 lab=e}
C {lab_pin.sym} 180 400 0 1 {name=l165 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 400 0 0 {name=QY2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 370 0 1 {name=l166 lab=yd}
C {lab_pin.sym} 300 400 0 0 {name=l167 lab=yd}
C {lab_pin.sym} 340 430 0 1 {name=l168 lab=e}
C {lab_pin.sym} 340 400 0 1 {name=l169 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 400 0 0 {name=QY3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 370 0 1 {name=l170 lab=yd}
C {lab_pin.sym} 460 400 0 0 {name=l171 lab=yd}
C {lab_pin.sym} 500 430 0 1 {name=l172 lab=e}
C {lab_pin.sym} 500 400 0 1 {name=l173 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 400 0 0 {name=QY4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 370 0 1 {name=l174 lab=yd}
C {lab_pin.sym} 620 400 0 0 {name=l175 lab=yd}
C {lab_pin.sym} 660 430 0 1 {name=l176 lab=e}
C {lab_pin.sym} 660 400 0 1 {name=l177 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QY5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 1 {name=l178 lab=yd}
C {lab_pin.sym} 780 400 0 0 {name=l179 lab=yd}
C {lab_pin.sym} 820 430 0 1 {name=l180 lab=e}
C {lab_pin.sym} 820 400 0 1 {name=l181 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 400 0 0 {name=QY6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 370 0 1 {name=l182 lab=yd}
C {lab_pin.sym} 940 400 0 0 {name=l183 lab=yd}
C {lab_pin.sym} 980 430 0 1 {name=l184 lab=e}
C {lab_pin.sym} 980 400 0 1 {name=l185 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 400 0 0 {name=QY7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 370 0 1 {name=l186 lab=yd}
C {lab_pin.sym} 1100 400 0 0 {name=l187 lab=yd}
C {lab_pin.sym} 1140 430 0 1 {name=l188 lab=e}
C {lab_pin.sym} 1140 400 0 1 {name=l189 lab=vss}
T {DUMMIES} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l190 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l193 lab=vss}
T {20 dummies ring the 4x4 core} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 160 600 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 570 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 180 630 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 180 600 0 1 {name=l197 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 600 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 570 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 340 630 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 340 600 0 1 {name=l201 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 570 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 460 600 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 500 630 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 500 600 0 1 {name=l205 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 600 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 570 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 660 630 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 660 600 0 1 {name=l209 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l213 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 570 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 980 630 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l217 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 600 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 570 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1140 630 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1140 600 0 1 {name=l221 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 600 0 0 {name=QD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 570 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1260 600 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1300 630 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1300 600 0 1 {name=l225 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 600 0 0 {name=QD9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 570 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1460 630 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 1460 600 0 1 {name=l229 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 740 0 0 {name=QD10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 710 0 1 {name=l230 lab=vss}
C {lab_pin.sym} -20 740 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l233 lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 740 0 0 {name=QD11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 710 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 140 740 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 180 770 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 180 740 0 1 {name=l237 lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 740 0 0 {name=QD12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 710 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 300 740 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 340 770 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 340 740 0 1 {name=l241 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 740 0 0 {name=QD13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 710 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 460 740 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 500 770 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 500 740 0 1 {name=l245 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 740 0 0 {name=QD14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 710 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 620 740 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 660 770 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 660 740 0 1 {name=l249 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 740 0 0 {name=QD15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 710 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 780 740 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 820 770 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 820 740 0 1 {name=l253 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 740 0 0 {name=QD16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 710 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 940 740 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 980 770 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 980 740 0 1 {name=l257 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1120 740 0 0 {name=QD17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 710 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1100 740 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1140 770 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 1140 740 0 1 {name=l261 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1280 740 0 0 {name=QD18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 710 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1260 740 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1300 770 0 1 {name=l264 lab=vss}
C {lab_pin.sym} 1300 740 0 1 {name=l265 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 740 0 0 {name=QD19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 710 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1420 740 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1460 770 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 1460 740 0 1 {name=l269 lab=vss}
