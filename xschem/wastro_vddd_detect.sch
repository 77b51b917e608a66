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
T {WEAK PULL-UP} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPULL0 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l5 lab=pu1}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vdda}
T {four in series, W/L 1/1300: about 75 nA at tt} 40 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -480 0 0 {name=MPULL1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=pu2}
C {lab_pin.sym} -20 -480 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 -510 0 1 {name=l11 lab=pu1}
C {lab_pin.sym} 20 -480 0 1 {name=l12 lab=vdda}
T {part of the 1/1300 chain} 40 -525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MPULL2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=pu3}
C {lab_pin.sym} -20 -360 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 20 -390 0 1 {name=l15 lab=pu2}
C {lab_pin.sym} 20 -360 0 1 {name=l16 lab=vdda}
T {part of the 1/1300 chain} 40 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MPULL3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l17 lab=pu4}
C {lab_pin.sym} -20 -240 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=pu3}
C {lab_pin.sym} 20 -240 0 1 {name=l20 lab=vdda}
T {part of the 1/1300 chain} 40 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MBLOCK l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l21 lab=sense}
C {lab_pin.sym} -20 -80 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=pu4}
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
