v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MSENSE l=14u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p4 lab=sense}
C {lab_pin.sym} -20 -300 0 0 {name=p5 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=p6 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=p7 lab=vdda}
T {0.35u/14u: 0.12 uA copy of the loop current} -40 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -300 0 0 {name=MSENSED l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -330 0 1 {name=p8 lab=sense}
C {lab_pin.sym} 230 -300 0 0 {name=p9 lab=sense}
C {lab_pin.sym} 270 -270 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 270 -300 0 1 {name=p11 lab=vss}
T {sense diode} 210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MSENSEM l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=p12 lab=kick}
C {lab_pin.sym} 480 -300 0 0 {name=p13 lab=sense}
C {lab_pin.sym} 520 -270 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 520 -300 0 1 {name=p15 lab=vss}
T {3 x sense: beats the weak chain 3 to 1 at every corner} 460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -300 0 0 {name=MPULL l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=p16 lab=vbp}
C {lab_pin.sym} 730 -300 0 0 {name=p17 lab=kick}
C {lab_pin.sym} 770 -270 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 770 -300 0 1 {name=p19 lab=vss}
T {0.5u/10u: a gentle pull limits the surge at start-up} 710 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MWEAK1 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=p20 lab=weak1}
C {lab_pin.sym} 980 -300 0 0 {name=p21 lab=vss}
C {lab_pin.sym} 1020 -330 0 1 {name=p22 lab=vdda}
C {lab_pin.sym} 1020 -300 0 1 {name=p23 lab=vdda}
T {six 0.35u/100u in series: 57 nA pull-up on kick} 960 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -300 0 0 {name=MWEAK2 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -270 0 1 {name=p24 lab=weak2}
C {lab_pin.sym} 1230 -300 0 0 {name=p25 lab=vss}
C {lab_pin.sym} 1270 -330 0 1 {name=p26 lab=weak1}
C {lab_pin.sym} 1270 -300 0 1 {name=p27 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MWEAK3 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p28 lab=weak3}
C {lab_pin.sym} -20 -100 0 0 {name=p29 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=p30 lab=weak2}
C {lab_pin.sym} 20 -100 0 1 {name=p31 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -100 0 0 {name=MWEAK4 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -70 0 1 {name=p32 lab=weak4}
C {lab_pin.sym} 230 -100 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 270 -130 0 1 {name=p34 lab=weak3}
C {lab_pin.sym} 270 -100 0 1 {name=p35 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MWEAK5 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=p36 lab=weak5}
C {lab_pin.sym} 480 -100 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 520 -130 0 1 {name=p38 lab=weak4}
C {lab_pin.sym} 520 -100 0 1 {name=p39 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -100 0 0 {name=MWEAK6 l=100u w=0.35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 1 {name=p40 lab=kick}
C {lab_pin.sym} 730 -100 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 770 -130 0 1 {name=p42 lab=weak5}
C {lab_pin.sym} 770 -100 0 1 {name=p43 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1000 -100 0 0 {name=CKICK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=p44 lab=vdda}
C {lab_pin.sym} 1000 -70 0 1 {name=p45 lab=kick}
T {lifts kick on a fast ramp, the chain is slow} 960 -50 0 0 0.15 0.15 {}
