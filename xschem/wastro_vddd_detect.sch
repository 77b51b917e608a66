v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -1380 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -1360 0 0 {name=p3 lab=vss}
C {opin.sym} -400 -1340 0 0 {name=p4 lab=hold}
T {WEAK PULL-UP} -700 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -1000 0 0 {name=MPULL0 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -970 0 1 {name=l100 lab=pu1}
C {lab_pin.sym} -720 -1000 0 0 {name=l101 lab=vss}
C {lab_pin.sym} -680 -1030 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} -680 -1000 0 1 {name=l103 lab=vdda}
T {sixteen in series, W/L 1/1300: about 75 nA at tt} -660 -1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -880 0 0 {name=MPULL1 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -850 0 1 {name=l104 lab=pu2}
C {lab_pin.sym} -720 -880 0 0 {name=l105 lab=vss}
C {lab_pin.sym} -680 -910 0 1 {name=l106 lab=pu1}
C {lab_pin.sym} -680 -880 0 1 {name=l107 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -760 0 0 {name=MPULL2 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -730 0 1 {name=l108 lab=pu3}
C {lab_pin.sym} -720 -760 0 0 {name=l109 lab=vss}
C {lab_pin.sym} -680 -790 0 1 {name=l110 lab=pu2}
C {lab_pin.sym} -680 -760 0 1 {name=l111 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -640 0 0 {name=MPULL3 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -610 0 1 {name=l112 lab=pu4}
C {lab_pin.sym} -720 -640 0 0 {name=l113 lab=vss}
C {lab_pin.sym} -680 -670 0 1 {name=l114 lab=pu3}
C {lab_pin.sym} -680 -640 0 1 {name=l115 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -520 0 0 {name=MPULL4 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -490 0 1 {name=l116 lab=pu5}
C {lab_pin.sym} -720 -520 0 0 {name=l117 lab=vss}
C {lab_pin.sym} -680 -550 0 1 {name=l118 lab=pu4}
C {lab_pin.sym} -680 -520 0 1 {name=l119 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -400 0 0 {name=MPULL5 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -370 0 1 {name=l120 lab=pu6}
C {lab_pin.sym} -720 -400 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -680 -430 0 1 {name=l122 lab=pu5}
C {lab_pin.sym} -680 -400 0 1 {name=l123 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -280 0 0 {name=MPULL6 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -250 0 1 {name=l124 lab=pu7}
C {lab_pin.sym} -720 -280 0 0 {name=l125 lab=vss}
C {lab_pin.sym} -680 -310 0 1 {name=l126 lab=pu6}
C {lab_pin.sym} -680 -280 0 1 {name=l127 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -160 0 0 {name=MPULL7 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -130 0 1 {name=l128 lab=pu8}
C {lab_pin.sym} -720 -160 0 0 {name=l129 lab=vss}
C {lab_pin.sym} -680 -190 0 1 {name=l130 lab=pu7}
C {lab_pin.sym} -680 -160 0 1 {name=l131 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -660 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -1000 0 0 {name=MPULL8 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -970 0 1 {name=l132 lab=pu9}
C {lab_pin.sym} -370 -1000 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -330 -1030 0 1 {name=l134 lab=pu8}
C {lab_pin.sym} -330 -1000 0 1 {name=l135 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -880 0 0 {name=MPULL9 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -850 0 1 {name=l136 lab=pu10}
C {lab_pin.sym} -370 -880 0 0 {name=l137 lab=vss}
C {lab_pin.sym} -330 -910 0 1 {name=l138 lab=pu9}
C {lab_pin.sym} -330 -880 0 1 {name=l139 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -760 0 0 {name=MPULL10 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -730 0 1 {name=l140 lab=pu11}
C {lab_pin.sym} -370 -760 0 0 {name=l141 lab=vss}
C {lab_pin.sym} -330 -790 0 1 {name=l142 lab=pu10}
C {lab_pin.sym} -330 -760 0 1 {name=l143 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -640 0 0 {name=MPULL11 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -610 0 1 {name=l144 lab=pu12}
C {lab_pin.sym} -370 -640 0 0 {name=l145 lab=vss}
C {lab_pin.sym} -330 -670 0 1 {name=l146 lab=pu11}
C {lab_pin.sym} -330 -640 0 1 {name=l147 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -520 0 0 {name=MPULL12 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -490 0 1 {name=l148 lab=pu13}
C {lab_pin.sym} -370 -520 0 0 {name=l149 lab=vss}
C {lab_pin.sym} -330 -550 0 1 {name=l150 lab=pu12}
C {lab_pin.sym} -330 -520 0 1 {name=l151 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -400 0 0 {name=MPULL13 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -370 0 1 {name=l152 lab=pu14}
C {lab_pin.sym} -370 -400 0 0 {name=l153 lab=vss}
C {lab_pin.sym} -330 -430 0 1 {name=l154 lab=pu13}
C {lab_pin.sym} -330 -400 0 1 {name=l155 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -280 0 0 {name=MPULL14 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -250 0 1 {name=l156 lab=pu15}
C {lab_pin.sym} -370 -280 0 0 {name=l157 lab=vss}
C {lab_pin.sym} -330 -310 0 1 {name=l158 lab=pu14}
C {lab_pin.sym} -330 -280 0 1 {name=l159 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -160 0 0 {name=MPULL15 l=25u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -130 0 1 {name=l160 lab=pu16}
C {lab_pin.sym} -370 -160 0 0 {name=l161 lab=vss}
C {lab_pin.sym} -330 -190 0 1 {name=l162 lab=pu15}
C {lab_pin.sym} -330 -160 0 1 {name=l163 lab=vdda}
T {l=25u: the chain folds into rows with a well tie beside each} -310 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MBLOCK l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=sense}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=pu16}
C {lab_pin.sym} 20 -80 0 1 {name=l24 lab=vdda}
T {blocks discharge of sense into the chain at power-up} 40 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -600 0 0 {name=CKICK model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -630 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 150 -570 0 1 {name=l26 lab=sense}
T {lifts sense with a vdda ramp} 180 -610 0 0 0.2 0.2 {}
T {VDDD SENSE} 300 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -120 0 0 {name=MSENSE l=9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l27 lab=sense}
C {lab_pin.sym} 280 -120 0 0 {name=l28 lab=vddd}
C {lab_pin.sym} 320 -90 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l30 lab=vss}
T {W/L 1/30: trip point 0.64 to 0.86 V over corners} 340 -165 0 0 0.2 0.2 {}
T {OUTPUT DRIVER} 600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MINV1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=senseb}
C {lab_pin.sym} 580 -400 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 620 -430 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 620 -400 0 1 {name=l34 lab=vdda}
T {L=1u: slow input edge, small crowbar} 640 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=MINV1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l35 lab=senseb}
C {lab_pin.sym} 580 -280 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 620 -250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 -280 0 1 {name=l38 lab=vss}
T {L=1u: slow input edge, small crowbar} 640 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MINV2P l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l39 lab=hold}
C {lab_pin.sym} 880 -400 0 0 {name=l40 lab=senseb}
C {lab_pin.sym} 920 -430 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 920 -400 0 1 {name=l42 lab=vdda}
T {drives 27 hold inputs and 200 fF} 940 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -280 0 0 {name=MINV2N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l43 lab=hold}
C {lab_pin.sym} 880 -280 0 0 {name=l44 lab=senseb}
C {lab_pin.sym} 920 -250 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l46 lab=vss}
T {half width of the PMOS} 940 -325 0 0 0.2 0.2 {}
