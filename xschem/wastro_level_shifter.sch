v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -1380 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -1360 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -1340 0 0 {name=p4 lab=in}
C {ipin.sym} -400 -1320 0 0 {name=p5 lab=hold}
C {opin.sym} -400 -1300 0 0 {name=p6 lab=out}
C {opin.sym} -400 -1280 0 0 {name=p7 lab=outb}
T {INPUT COMPLEMENT ON VDDD} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MINP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=inb}
C {lab_pin.sym} -20 -400 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=vddd}
C {lab_pin.sym} 20 -400 0 1 {name=l11 lab=vddd}
T {core inverter, 1.2 V only} 40 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MINN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l12 lab=inb}
C {lab_pin.sym} -20 -280 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 -250 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l15 lab=vss}
T {core inverter} 40 -325 0 0 0.2 0.2 {}
T {HOLD COMPLEMENT} 300 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MHLDP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l16 lab=holdb}
C {lab_pin.sym} 280 -400 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 320 -430 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 320 -400 0 1 {name=l19 lab=vdda}
T {small: static line} 340 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -280 0 0 {name=MHLDN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l20 lab=holdb}
C {lab_pin.sym} 280 -280 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 320 -250 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 -280 0 1 {name=l23 lab=vss}
T {small: static line} 340 -325 0 0 0.2 0.2 {}
T {LATCH} 600 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MLATA l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l24 lab=nodea}
C {lab_pin.sym} 580 -400 0 0 {name=l25 lab=nodeb}
C {lab_pin.sym} 620 -430 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 620 -400 0 1 {name=l27 lab=vdda}
T {L=2u: weak against 1.08 V pull-down} 640 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MLATB l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l28 lab=nodeb}
C {lab_pin.sym} 880 -400 0 0 {name=l29 lab=nodea}
C {lab_pin.sym} 920 -430 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 920 -400 0 1 {name=l31 lab=vdda}
T {L=2u: weak against 1.08 V pull-down} 940 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -280 0 0 {name=MPDA l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l32 lab=nodea}
C {lab_pin.sym} 580 -280 0 0 {name=l33 lab=in}
C {lab_pin.sym} 620 -250 0 1 {name=l34 lab=nodeh}
C {lab_pin.sym} 620 -280 0 1 {name=l35 lab=vss}
T {W=6u: 3.6x latch current at ss, -40 C, 1.08 V against 3.6 V} 640 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MPDAH l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l36 lab=nodeh}
C {lab_pin.sym} 580 -160 0 0 {name=l37 lab=holdb}
C {lab_pin.sym} 620 -130 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l39 lab=vss}
T {blocks the in side while hold is high} 640 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -280 0 0 {name=MPDB l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l40 lab=nodeb}
C {lab_pin.sym} 880 -280 0 0 {name=l41 lab=inb}
C {lab_pin.sym} 920 -250 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l43 lab=vss}
T {W=6u: same drive as the in side} 940 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -280 0 0 {name=MPDBH l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -310 0 1 {name=l44 lab=nodeb}
C {lab_pin.sym} 1080 -280 0 0 {name=l45 lab=hold}
C {lab_pin.sym} 1120 -250 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1120 -280 0 1 {name=l47 lab=vss}
T {forces out low, gate at vdda} 1140 -325 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1400 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MOUTP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 1 {name=l48 lab=out}
C {lab_pin.sym} 1380 -400 0 0 {name=l49 lab=nodea}
C {lab_pin.sym} 1420 -430 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 1420 -400 0 1 {name=l51 lab=vdda}
T {buffer: 20 fF wire and one gate} 1440 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -280 0 0 {name=MOUTN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l52 lab=out}
C {lab_pin.sym} 1380 -280 0 0 {name=l53 lab=nodea}
C {lab_pin.sym} 1420 -250 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1420 -280 0 1 {name=l55 lab=vss}
T {half width of the PMOS} 1440 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MOUTBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 1 {name=l56 lab=outb}
C {lab_pin.sym} 1680 -400 0 0 {name=l57 lab=nodeb}
C {lab_pin.sym} 1720 -430 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 1720 -400 0 1 {name=l59 lab=vdda}
T {buffer: 20 fF wire and one gate} 1740 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -280 0 0 {name=MOUTBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -310 0 1 {name=l60 lab=outb}
C {lab_pin.sym} 1680 -280 0 0 {name=l61 lab=nodeb}
C {lab_pin.sym} 1720 -250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1720 -280 0 1 {name=l63 lab=vss}
T {half width of the PMOS} 1740 -325 0 0 0.2 0.2 {}
