v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -1380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -1360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -1340 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -400 -1320 0 0 {name=p5 lab=seg0}
C {ipin.sym} -400 -1300 0 0 {name=p6 lab=seg1}
C {ipin.sym} -400 -1280 0 0 {name=p7 lab=seg2}
C {ipin.sym} -400 -1260 0 0 {name=p8 lab=seg3}
C {ipin.sym} -400 -1240 0 0 {name=p9 lab=seg4}
C {ipin.sym} -400 -1220 0 0 {name=p10 lab=seg5}
C {ipin.sym} -400 -1200 0 0 {name=p11 lab=seg6}
C {ipin.sym} -400 -1180 0 0 {name=p12 lab=seg7}
C {ipin.sym} -400 -1160 0 0 {name=p13 lab=seg8}
C {ipin.sym} -400 -1140 0 0 {name=p14 lab=seg9}
C {ipin.sym} -400 -1120 0 0 {name=p15 lab=seg10}
C {ipin.sym} -400 -1100 0 0 {name=p16 lab=seg11}
C {ipin.sym} -400 -1080 0 0 {name=p17 lab=seg12}
C {ipin.sym} -400 -1060 0 0 {name=p18 lab=seg13}
C {ipin.sym} -400 -1040 0 0 {name=p19 lab=seg14}
C {ipin.sym} -400 -1020 0 0 {name=p20 lab=bin0}
C {ipin.sym} -400 -1000 0 0 {name=p21 lab=bin1}
C {ipin.sym} -400 -980 0 0 {name=p22 lab=bin2}
C {ipin.sym} -400 -960 0 0 {name=p23 lab=bin3}
C {ipin.sym} -400 -940 0 0 {name=p24 lab=bin4}
C {ipin.sym} -250 -1400 0 0 {name=p40 lab=segb0}
C {ipin.sym} -250 -1380 0 0 {name=p41 lab=segb1}
C {ipin.sym} -250 -1360 0 0 {name=p42 lab=segb2}
C {ipin.sym} -250 -1340 0 0 {name=p43 lab=segb3}
C {ipin.sym} -250 -1320 0 0 {name=p44 lab=segb4}
C {ipin.sym} -250 -1300 0 0 {name=p45 lab=segb5}
C {ipin.sym} -250 -1280 0 0 {name=p46 lab=segb6}
C {ipin.sym} -250 -1260 0 0 {name=p47 lab=segb7}
C {ipin.sym} -250 -1240 0 0 {name=p48 lab=segb8}
C {ipin.sym} -250 -1220 0 0 {name=p49 lab=segb9}
C {ipin.sym} -250 -1200 0 0 {name=p50 lab=segb10}
C {ipin.sym} -250 -1180 0 0 {name=p51 lab=segb11}
C {ipin.sym} -250 -1160 0 0 {name=p52 lab=segb12}
C {ipin.sym} -250 -1140 0 0 {name=p53 lab=segb13}
C {ipin.sym} -250 -1120 0 0 {name=p54 lab=segb14}
C {ipin.sym} -250 -1100 0 0 {name=p55 lab=binb0}
C {ipin.sym} -250 -1080 0 0 {name=p56 lab=binb1}
C {ipin.sym} -250 -1060 0 0 {name=p57 lab=binb2}
C {ipin.sym} -250 -1040 0 0 {name=p58 lab=binb3}
C {ipin.sym} -250 -1020 0 0 {name=p59 lab=binb4}
C {opin.sym} -400 -920 0 0 {name=p25 lab=vbu}
C {opin.sym} -400 -900 0 0 {name=p26 lab=vbuc}
T {REFERENCE COPY OF VBP} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MREFP l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l27 lab=refp}
C {lab_pin.sym} -20 -600 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 20 -630 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 20 -600 0 1 {name=l30 lab=vdda}
T {same as the loop reference} 40 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MREFPC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} -20 -480 0 0 {name=l32 lab=vbpc}
C {lab_pin.sym} 20 -510 0 1 {name=l33 lab=refp}
C {lab_pin.sym} 20 -480 0 1 {name=l34 lab=vdda}
T {same as the loop cascode} 40 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -360 0 0 {name=MCASD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l35 lab=vcn}
C {lab_pin.sym} -20 -360 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 20 -330 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 20 -360 0 1 {name=l38 lab=vss}
T {W/L 1 against 10 of MCAS: sink drains 0.1 to 0.2 V above vbn} 40 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MREF l=30u w=109.5u ng=365 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} -20 -240 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 20 -210 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l42 lab=vss}
T {365 LSB units: 1 uA of vbp copy = 365 LSB} 40 -285 0 0 0.2 0.2 {}
T {FIXED PART, SEGMENTS, BITS} 300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -560 0 0 {name=MSWFIX l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -590 0 1 {name=l43 lab=sum}
C {lab_pin.sym} 280 -560 0 0 {name=l44 lab=vdda}
C {lab_pin.sym} 320 -530 0 1 {name=l45 lab=nfix}
C {lab_pin.sym} 320 -560 0 1 {name=l46 lab=vss}
T {switch, drop under 5 mV} 340 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -440 0 0 {name=MSRCFIX l=30u w=57u ng=190 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l47 lab=nfix}
C {lab_pin.sym} 280 -440 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 320 -410 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 -440 0 1 {name=l50 lab=vss}
T {fixed 0.52 (190 LSB), switch always on} 340 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -560 0 0 {name=MSWSEG0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -590 0 1 {name=l51 lab=sum}
C {lab_pin.sym} 530 -560 0 0 {name=l52 lab=seg0}
C {lab_pin.sym} 570 -530 0 1 {name=l53 lab=nseg0}
C {lab_pin.sym} 570 -560 0 1 {name=l54 lab=vss}
T {switch, drop under 5 mV} 590 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -440 0 0 {name=MSRCSEG0 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -470 0 1 {name=l55 lab=nseg0}
C {lab_pin.sym} 530 -440 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 570 -410 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 570 -440 0 1 {name=l58 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 590 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -560 0 0 {name=MSWSEG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l59 lab=sum}
C {lab_pin.sym} 780 -560 0 0 {name=l60 lab=seg1}
C {lab_pin.sym} 820 -530 0 1 {name=l61 lab=nseg1}
C {lab_pin.sym} 820 -560 0 1 {name=l62 lab=vss}
T {switch, drop under 5 mV} 840 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -440 0 0 {name=MSRCSEG1 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -470 0 1 {name=l63 lab=nseg1}
C {lab_pin.sym} 780 -440 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 820 -410 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 820 -440 0 1 {name=l66 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 840 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -560 0 0 {name=MSWSEG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -590 0 1 {name=l67 lab=sum}
C {lab_pin.sym} 1030 -560 0 0 {name=l68 lab=seg2}
C {lab_pin.sym} 1070 -530 0 1 {name=l69 lab=nseg2}
C {lab_pin.sym} 1070 -560 0 1 {name=l70 lab=vss}
T {switch, drop under 5 mV} 1090 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -440 0 0 {name=MSRCSEG2 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -470 0 1 {name=l71 lab=nseg2}
C {lab_pin.sym} 1030 -440 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 1070 -410 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1070 -440 0 1 {name=l74 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1090 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -560 0 0 {name=MSWSEG3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l75 lab=sum}
C {lab_pin.sym} 1280 -560 0 0 {name=l76 lab=seg3}
C {lab_pin.sym} 1320 -530 0 1 {name=l77 lab=nseg3}
C {lab_pin.sym} 1320 -560 0 1 {name=l78 lab=vss}
T {switch, drop under 5 mV} 1340 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -440 0 0 {name=MSRCSEG3 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l79 lab=nseg3}
C {lab_pin.sym} 1280 -440 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 1320 -410 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1320 -440 0 1 {name=l82 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1340 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -560 0 0 {name=MSWSEG4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -590 0 1 {name=l83 lab=sum}
C {lab_pin.sym} 1530 -560 0 0 {name=l84 lab=seg4}
C {lab_pin.sym} 1570 -530 0 1 {name=l85 lab=nseg4}
C {lab_pin.sym} 1570 -560 0 1 {name=l86 lab=vss}
T {switch, drop under 5 mV} 1590 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -440 0 0 {name=MSRCSEG4 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -470 0 1 {name=l87 lab=nseg4}
C {lab_pin.sym} 1530 -440 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1570 -410 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1570 -440 0 1 {name=l90 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1590 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -560 0 0 {name=MSWSEG5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -590 0 1 {name=l91 lab=sum}
C {lab_pin.sym} 1780 -560 0 0 {name=l92 lab=seg5}
C {lab_pin.sym} 1820 -530 0 1 {name=l93 lab=nseg5}
C {lab_pin.sym} 1820 -560 0 1 {name=l94 lab=vss}
T {switch, drop under 5 mV} 1840 -605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -440 0 0 {name=MSRCSEG5 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l95 lab=nseg5}
C {lab_pin.sym} 1780 -440 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 1820 -410 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1820 -440 0 1 {name=l98 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1840 -485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -260 0 0 {name=MSWSEG6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l99 lab=sum}
C {lab_pin.sym} 280 -260 0 0 {name=l100 lab=seg6}
C {lab_pin.sym} 320 -230 0 1 {name=l101 lab=nseg6}
C {lab_pin.sym} 320 -260 0 1 {name=l102 lab=vss}
T {switch, drop under 5 mV} 340 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=MSRCSEG6 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l103 lab=nseg6}
C {lab_pin.sym} 280 -140 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 320 -110 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 320 -140 0 1 {name=l106 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 340 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -260 0 0 {name=MSWSEG7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -290 0 1 {name=l107 lab=sum}
C {lab_pin.sym} 530 -260 0 0 {name=l108 lab=seg7}
C {lab_pin.sym} 570 -230 0 1 {name=l109 lab=nseg7}
C {lab_pin.sym} 570 -260 0 1 {name=l110 lab=vss}
T {switch, drop under 5 mV} 590 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -140 0 0 {name=MSRCSEG7 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -170 0 1 {name=l111 lab=nseg7}
C {lab_pin.sym} 530 -140 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 570 -110 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 570 -140 0 1 {name=l114 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 590 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -260 0 0 {name=MSWSEG8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l115 lab=sum}
C {lab_pin.sym} 780 -260 0 0 {name=l116 lab=seg8}
C {lab_pin.sym} 820 -230 0 1 {name=l117 lab=nseg8}
C {lab_pin.sym} 820 -260 0 1 {name=l118 lab=vss}
T {switch, drop under 5 mV} 840 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -140 0 0 {name=MSRCSEG8 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=l119 lab=nseg8}
C {lab_pin.sym} 780 -140 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 820 -110 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 820 -140 0 1 {name=l122 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 840 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -260 0 0 {name=MSWSEG9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -290 0 1 {name=l123 lab=sum}
C {lab_pin.sym} 1030 -260 0 0 {name=l124 lab=seg9}
C {lab_pin.sym} 1070 -230 0 1 {name=l125 lab=nseg9}
C {lab_pin.sym} 1070 -260 0 1 {name=l126 lab=vss}
T {switch, drop under 5 mV} 1090 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -140 0 0 {name=MSRCSEG9 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -170 0 1 {name=l127 lab=nseg9}
C {lab_pin.sym} 1030 -140 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 1070 -110 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1070 -140 0 1 {name=l130 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1090 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -260 0 0 {name=MSWSEG10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -290 0 1 {name=l131 lab=sum}
C {lab_pin.sym} 1280 -260 0 0 {name=l132 lab=seg10}
C {lab_pin.sym} 1320 -230 0 1 {name=l133 lab=nseg10}
C {lab_pin.sym} 1320 -260 0 1 {name=l134 lab=vss}
T {switch, drop under 5 mV} 1340 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -140 0 0 {name=MSRCSEG10 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l135 lab=nseg10}
C {lab_pin.sym} 1280 -140 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} 1320 -110 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1320 -140 0 1 {name=l138 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1340 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -260 0 0 {name=MSWSEG11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -290 0 1 {name=l139 lab=sum}
C {lab_pin.sym} 1530 -260 0 0 {name=l140 lab=seg11}
C {lab_pin.sym} 1570 -230 0 1 {name=l141 lab=nseg11}
C {lab_pin.sym} 1570 -260 0 1 {name=l142 lab=vss}
T {switch, drop under 5 mV} 1590 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -140 0 0 {name=MSRCSEG11 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -170 0 1 {name=l143 lab=nseg11}
C {lab_pin.sym} 1530 -140 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 1570 -110 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1570 -140 0 1 {name=l146 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1590 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -260 0 0 {name=MSWSEG12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -290 0 1 {name=l147 lab=sum}
C {lab_pin.sym} 1780 -260 0 0 {name=l148 lab=seg12}
C {lab_pin.sym} 1820 -230 0 1 {name=l149 lab=nseg12}
C {lab_pin.sym} 1820 -260 0 1 {name=l150 lab=vss}
T {switch, drop under 5 mV} 1840 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -140 0 0 {name=MSRCSEG12 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l151 lab=nseg12}
C {lab_pin.sym} 1780 -140 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 1820 -110 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1820 -140 0 1 {name=l154 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1840 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=MSWSEG13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l155 lab=sum}
C {lab_pin.sym} 280 40 0 0 {name=l156 lab=seg13}
C {lab_pin.sym} 320 70 0 1 {name=l157 lab=nseg13}
C {lab_pin.sym} 320 40 0 1 {name=l158 lab=vss}
T {switch, drop under 5 mV} 340 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MSRCSEG13 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l159 lab=nseg13}
C {lab_pin.sym} 280 160 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 320 190 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 320 160 0 1 {name=l162 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 340 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 40 0 0 {name=MSWSEG14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 10 0 1 {name=l163 lab=sum}
C {lab_pin.sym} 530 40 0 0 {name=l164 lab=seg14}
C {lab_pin.sym} 570 70 0 1 {name=l165 lab=nseg14}
C {lab_pin.sym} 570 40 0 1 {name=l166 lab=vss}
T {switch, drop under 5 mV} 590 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 160 0 0 {name=MSRCSEG14 l=30u w=9.6u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 130 0 1 {name=l167 lab=nseg14}
C {lab_pin.sym} 530 160 0 0 {name=l168 lab=vbn}
C {lab_pin.sym} 570 190 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 570 160 0 1 {name=l170 lab=vss}
T {32 LSB: 32 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 590 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MSWBIN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 10 0 1 {name=l171 lab=sum}
C {lab_pin.sym} 780 40 0 0 {name=l172 lab=bin0}
C {lab_pin.sym} 820 70 0 1 {name=l173 lab=nbin0}
C {lab_pin.sym} 820 40 0 1 {name=l174 lab=vss}
T {switch, drop under 5 mV} 840 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MSRCBIN0 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l175 lab=nbin0}
C {lab_pin.sym} 780 160 0 0 {name=l176 lab=vbn}
C {lab_pin.sym} 820 190 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l178 lab=vss}
T {1 LSB: 1 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 840 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 40 0 0 {name=MSWBIN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 10 0 1 {name=l179 lab=sum}
C {lab_pin.sym} 1030 40 0 0 {name=l180 lab=bin1}
C {lab_pin.sym} 1070 70 0 1 {name=l181 lab=nbin1}
C {lab_pin.sym} 1070 40 0 1 {name=l182 lab=vss}
T {switch, drop under 5 mV} 1090 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 160 0 0 {name=MSRCBIN1 l=30u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 130 0 1 {name=l183 lab=nbin1}
C {lab_pin.sym} 1030 160 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 1070 190 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1070 160 0 1 {name=l186 lab=vss}
T {2 LSB: 2 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1090 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 40 0 0 {name=MSWBIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l187 lab=sum}
C {lab_pin.sym} 1280 40 0 0 {name=l188 lab=bin2}
C {lab_pin.sym} 1320 70 0 1 {name=l189 lab=nbin2}
C {lab_pin.sym} 1320 40 0 1 {name=l190 lab=vss}
T {switch, drop under 5 mV} 1340 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=MSRCBIN2 l=30u w=1.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l191 lab=nbin2}
C {lab_pin.sym} 1280 160 0 0 {name=l192 lab=vbn}
C {lab_pin.sym} 1320 190 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1320 160 0 1 {name=l194 lab=vss}
T {4 LSB: 4 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1340 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 40 0 0 {name=MSWBIN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 10 0 1 {name=l195 lab=sum}
C {lab_pin.sym} 1530 40 0 0 {name=l196 lab=bin3}
C {lab_pin.sym} 1570 70 0 1 {name=l197 lab=nbin3}
C {lab_pin.sym} 1570 40 0 1 {name=l198 lab=vss}
T {switch, drop under 5 mV} 1590 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 160 0 0 {name=MSRCBIN3 l=30u w=2.4u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 130 0 1 {name=l199 lab=nbin3}
C {lab_pin.sym} 1530 160 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 1570 190 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1570 160 0 1 {name=l202 lab=vss}
T {8 LSB: 8 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1590 115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 0 0 {name=MSWBIN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l203 lab=sum}
C {lab_pin.sym} 1780 40 0 0 {name=l204 lab=bin4}
C {lab_pin.sym} 1820 70 0 1 {name=l205 lab=nbin4}
C {lab_pin.sym} 1820 40 0 1 {name=l206 lab=vss}
T {switch, drop under 5 mV} 1840 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 160 0 0 {name=MSRCBIN4 l=30u w=4.8u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l207 lab=nbin4}
C {lab_pin.sym} 1780 160 0 0 {name=l208 lab=vbn}
C {lab_pin.sym} 1820 190 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1820 160 0 1 {name=l210 lab=vss}
T {16 LSB: 16 fingers of 0.3u x 30u, 9 um2 per LSB for DNL} 1840 115 0 0 0.2 0.2 {}
T {SUM CASCODE AND OUTPUT DIODE} 2200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -360 0 0 {name=MCAS l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -390 0 1 {name=l211 lab=vbu}
C {lab_pin.sym} 2180 -360 0 0 {name=l212 lab=vcn}
C {lab_pin.sym} 2220 -330 0 1 {name=l213 lab=sum}
C {lab_pin.sym} 2220 -360 0 1 {name=l214 lab=vss}
T {holds sink drains near vbn} 2240 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -600 0 0 {name=MUNITA l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l215 lab=xu}
C {lab_pin.sym} 2180 -600 0 0 {name=l216 lab=vbu}
C {lab_pin.sym} 2220 -630 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 2220 -600 0 1 {name=l218 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -600 0 0 {name=MUNITB l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -570 0 1 {name=l215b lab=xu}
C {lab_pin.sym} 2340 -600 0 0 {name=l216b lab=vbu}
C {lab_pin.sym} 2380 -630 0 1 {name=l217b lab=vdda}
C {lab_pin.sym} 2380 -600 0 1 {name=l218b lab=vdda}
T {exactly the unit source: two W=1u halves, as the array draws it} 2240 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -480 0 0 {name=MUNITCA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -450 0 1 {name=l219 lab=vbu}
C {lab_pin.sym} 2180 -480 0 0 {name=l220 lab=vbuc}
C {lab_pin.sym} 2220 -510 0 1 {name=l221 lab=xu}
C {lab_pin.sym} 2220 -480 0 1 {name=l222 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -480 0 0 {name=MUNITCB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -450 0 1 {name=l219b lab=vbu}
C {lab_pin.sym} 2340 -480 0 0 {name=l220b lab=vbuc}
C {lab_pin.sym} 2380 -510 0 1 {name=l221b lab=xu}
C {lab_pin.sym} 2380 -480 0 1 {name=l222b lab=vdda}
T {exactly the unit cascode, in two halves} 2240 -545 0 0 0.2 0.2 {}
T {CASCODE BIAS} 2500 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -600 0 0 {name=MBUC l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -570 0 1 {name=l223 lab=vbuc}
C {lab_pin.sym} 2480 -600 0 0 {name=l224 lab=vbuc}
C {lab_pin.sym} 2520 -630 0 1 {name=l225 lab=vdda}
C {lab_pin.sym} 2520 -600 0 1 {name=l226 lab=vdda}
T {W/L 1/160: vbuc about 0.5 V below the unit gate} 2540 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -360 0 0 {name=MSRCBUC l=30u w=12u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -390 0 1 {name=l227 lab=vbuc}
C {lab_pin.sym} 2480 -360 0 0 {name=l228 lab=vbn}
C {lab_pin.sym} 2520 -330 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 2520 -360 0 1 {name=l230 lab=vss}
T {40 LSB units: about 0.1 uA} 2540 -405 0 0 0.2 0.2 {}
T {START-UP KICK} 2800 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -300 0 0 {name=CKICK model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -330 0 1 {name=l231 lab=kick}
C {lab_pin.sym} 2800 -270 0 1 {name=l232 lab=vss}
T {holds kick low through the vdda ramp} 2830 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MKICKSENSE l=32u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -570 0 1 {name=l233 lab=kick}
C {lab_pin.sym} 2980 -600 0 0 {name=l234 lab=vbu}
C {lab_pin.sym} 3020 -630 0 1 {name=l235 lab=vdda}
C {lab_pin.sym} 3020 -600 0 1 {name=l236 lab=vdda}
T {W/L 1/16 of a unit: ends the kick once vbu carries current} 3040 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MKICK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l237 lab=vcn}
C {lab_pin.sym} 2980 -400 0 0 {name=l238 lab=kick}
C {lab_pin.sym} 3020 -430 0 1 {name=l239 lab=vdda}
C {lab_pin.sym} 3020 -400 0 1 {name=l240 lab=vdda}
T {a few uA into vcn until the DAC conducts} 3040 -445 0 0 0.2 0.2 {}
T {CURRENT STEERING: an idle source runs into dump, so its drain never moves} 2700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -640 0 0 {name=MSDUMPSEG0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -670 0 1 {name=ld0a lab=dump}
C {lab_pin.sym} 2680 -640 0 0 {name=ld0b lab=segb0}
C {lab_pin.sym} 2720 -610 0 1 {name=ld0c lab=nseg0}
C {lab_pin.sym} 2720 -640 0 1 {name=ld0d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -640 0 0 {name=MSDUMPSEG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -670 0 1 {name=ld1a lab=dump}
C {lab_pin.sym} 2940 -640 0 0 {name=ld1b lab=segb1}
C {lab_pin.sym} 2980 -610 0 1 {name=ld1c lab=nseg1}
C {lab_pin.sym} 2980 -640 0 1 {name=ld1d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -640 0 0 {name=MSDUMPSEG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -670 0 1 {name=ld2a lab=dump}
C {lab_pin.sym} 3200 -640 0 0 {name=ld2b lab=segb2}
C {lab_pin.sym} 3240 -610 0 1 {name=ld2c lab=nseg2}
C {lab_pin.sym} 3240 -640 0 1 {name=ld2d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -640 0 0 {name=MSDUMPSEG3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -670 0 1 {name=ld3a lab=dump}
C {lab_pin.sym} 3460 -640 0 0 {name=ld3b lab=segb3}
C {lab_pin.sym} 3500 -610 0 1 {name=ld3c lab=nseg3}
C {lab_pin.sym} 3500 -640 0 1 {name=ld3d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -640 0 0 {name=MSDUMPSEG4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 -670 0 1 {name=ld4a lab=dump}
C {lab_pin.sym} 3720 -640 0 0 {name=ld4b lab=segb4}
C {lab_pin.sym} 3760 -610 0 1 {name=ld4c lab=nseg4}
C {lab_pin.sym} 3760 -640 0 1 {name=ld4d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -500 0 0 {name=MSDUMPSEG5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=ld5a lab=dump}
C {lab_pin.sym} 2680 -500 0 0 {name=ld5b lab=segb5}
C {lab_pin.sym} 2720 -470 0 1 {name=ld5c lab=nseg5}
C {lab_pin.sym} 2720 -500 0 1 {name=ld5d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -500 0 0 {name=MSDUMPSEG6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -530 0 1 {name=ld6a lab=dump}
C {lab_pin.sym} 2940 -500 0 0 {name=ld6b lab=segb6}
C {lab_pin.sym} 2980 -470 0 1 {name=ld6c lab=nseg6}
C {lab_pin.sym} 2980 -500 0 1 {name=ld6d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -500 0 0 {name=MSDUMPSEG7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -530 0 1 {name=ld7a lab=dump}
C {lab_pin.sym} 3200 -500 0 0 {name=ld7b lab=segb7}
C {lab_pin.sym} 3240 -470 0 1 {name=ld7c lab=nseg7}
C {lab_pin.sym} 3240 -500 0 1 {name=ld7d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -500 0 0 {name=MSDUMPSEG8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -530 0 1 {name=ld8a lab=dump}
C {lab_pin.sym} 3460 -500 0 0 {name=ld8b lab=segb8}
C {lab_pin.sym} 3500 -470 0 1 {name=ld8c lab=nseg8}
C {lab_pin.sym} 3500 -500 0 1 {name=ld8d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -500 0 0 {name=MSDUMPSEG9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 -530 0 1 {name=ld9a lab=dump}
C {lab_pin.sym} 3720 -500 0 0 {name=ld9b lab=segb9}
C {lab_pin.sym} 3760 -470 0 1 {name=ld9c lab=nseg9}
C {lab_pin.sym} 3760 -500 0 1 {name=ld9d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -360 0 0 {name=MSDUMPSEG10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -390 0 1 {name=ld10a lab=dump}
C {lab_pin.sym} 2680 -360 0 0 {name=ld10b lab=segb10}
C {lab_pin.sym} 2720 -330 0 1 {name=ld10c lab=nseg10}
C {lab_pin.sym} 2720 -360 0 1 {name=ld10d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -360 0 0 {name=MSDUMPSEG11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -390 0 1 {name=ld11a lab=dump}
C {lab_pin.sym} 2940 -360 0 0 {name=ld11b lab=segb11}
C {lab_pin.sym} 2980 -330 0 1 {name=ld11c lab=nseg11}
C {lab_pin.sym} 2980 -360 0 1 {name=ld11d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -360 0 0 {name=MSDUMPSEG12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -390 0 1 {name=ld12a lab=dump}
C {lab_pin.sym} 3200 -360 0 0 {name=ld12b lab=segb12}
C {lab_pin.sym} 3240 -330 0 1 {name=ld12c lab=nseg12}
C {lab_pin.sym} 3240 -360 0 1 {name=ld12d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -360 0 0 {name=MSDUMPSEG13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -390 0 1 {name=ld13a lab=dump}
C {lab_pin.sym} 3460 -360 0 0 {name=ld13b lab=segb13}
C {lab_pin.sym} 3500 -330 0 1 {name=ld13c lab=nseg13}
C {lab_pin.sym} 3500 -360 0 1 {name=ld13d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -360 0 0 {name=MSDUMPSEG14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 -390 0 1 {name=ld14a lab=dump}
C {lab_pin.sym} 3720 -360 0 0 {name=ld14b lab=segb14}
C {lab_pin.sym} 3760 -330 0 1 {name=ld14c lab=nseg14}
C {lab_pin.sym} 3760 -360 0 1 {name=ld14d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -220 0 0 {name=MSDUMPBIN0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -250 0 1 {name=ld15a lab=dump}
C {lab_pin.sym} 2680 -220 0 0 {name=ld15b lab=binb0}
C {lab_pin.sym} 2720 -190 0 1 {name=ld15c lab=nbin0}
C {lab_pin.sym} 2720 -220 0 1 {name=ld15d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 -220 0 0 {name=MSDUMPBIN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -250 0 1 {name=ld16a lab=dump}
C {lab_pin.sym} 2940 -220 0 0 {name=ld16b lab=binb1}
C {lab_pin.sym} 2980 -190 0 1 {name=ld16c lab=nbin1}
C {lab_pin.sym} 2980 -220 0 1 {name=ld16d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 -220 0 0 {name=MSDUMPBIN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -250 0 1 {name=ld17a lab=dump}
C {lab_pin.sym} 3200 -220 0 0 {name=ld17b lab=binb2}
C {lab_pin.sym} 3240 -190 0 1 {name=ld17c lab=nbin2}
C {lab_pin.sym} 3240 -220 0 1 {name=ld17d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -220 0 0 {name=MSDUMPBIN3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -250 0 1 {name=ld18a lab=dump}
C {lab_pin.sym} 3460 -220 0 0 {name=ld18b lab=binb3}
C {lab_pin.sym} 3500 -190 0 1 {name=ld18c lab=nbin3}
C {lab_pin.sym} 3500 -220 0 1 {name=ld18d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -220 0 0 {name=MSDUMPBIN4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 -250 0 1 {name=ld19a lab=dump}
C {lab_pin.sym} 3720 -220 0 0 {name=ld19b lab=binb4}
C {lab_pin.sym} 3760 -190 0 1 {name=ld19c lab=nbin4}
C {lab_pin.sym} 3760 -220 0 1 {name=ld19d lab=vss}
T {same as the MSW switches} 2740 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -1000 0 0 {name=MCASDUMP l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 1 {name=ldc1 lab=vdda}
C {lab_pin.sym} 2680 -1000 0 0 {name=ldc2 lab=vcn}
C {lab_pin.sym} 2720 -970 0 1 {name=ldc3 lab=dump}
C {lab_pin.sym} 2720 -1000 0 1 {name=ldc4 lab=vss}
T {copy of MCAS: dump sits at the voltage of sum} 2740 -1045 0 0 0.2 0.2 {}
