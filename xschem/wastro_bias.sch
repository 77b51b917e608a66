v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=vbpc}
C {opin.sym} -200 -320 0 0 {name=p5 lab=va}
C {opin.sym} -200 -300 0 0 {name=p6 lab=vb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPA l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p7 lab=pa}
C {lab_pin.sym} -20 -300 0 0 {name=p8 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=p9 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=p10 lab=vdda}
T {1 uA at 27 C, L=8u: ro and matching} -40 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -300 0 0 {name=MPAC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -270 0 1 {name=p11 lab=va}
C {lab_pin.sym} 230 -300 0 0 {name=p12 lab=vbpc}
C {lab_pin.sym} 270 -330 0 1 {name=p13 lab=pa}
C {lab_pin.sym} 270 -300 0 1 {name=p14 lab=vdda}
T {cascode, the vbp/vbpc reference pair} 210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MPB l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=p15 lab=pb}
C {lab_pin.sym} 480 -300 0 0 {name=p16 lab=vbp}
C {lab_pin.sym} 520 -330 0 1 {name=p17 lab=vdda}
C {lab_pin.sym} 520 -300 0 1 {name=p18 lab=vdda}
T {matched to MPA} 460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -300 0 0 {name=MPBC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -270 0 1 {name=p19 lab=vb}
C {lab_pin.sym} 730 -300 0 0 {name=p20 lab=vbpc}
C {lab_pin.sym} 770 -330 0 1 {name=p21 lab=pb}
C {lab_pin.sym} 770 -300 0 1 {name=p22 lab=vdda}
T {matched to MPAC} 710 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CCOMP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=p23 lab=vbp}
C {lab_pin.sym} 1000 -270 0 1 {name=p24 lab=vdda}
T {12u x 12u: crossover near 0.7 MHz, to vdda for PSRR} 960 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1250 -300 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 -330 0 1 {name=p25 lab=va}
C {lab_pin.sym} 1230 -300 0 0 {name=p26 lab=va}
C {lab_pin.sym} 1270 -270 0 1 {name=p27 lab=vss}
C {lab_pin.sym} 1270 -300 0 1 {name=p28 lab=vss}
T {2 devices, one instance each} 1210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -130 0 1 {name=p29 lab=va}
C {lab_pin.sym} -20 -100 0 0 {name=p30 lab=va}
C {lab_pin.sym} 20 -70 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=p32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 -100 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 -130 0 1 {name=p33 lab=vr}
C {lab_pin.sym} 230 -100 0 0 {name=p34 lab=vr}
C {lab_pin.sym} 270 -70 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 270 -100 0 1 {name=p36 lab=vss}
T {16 devices: ratio 8} 210 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 -100 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -130 0 1 {name=p37 lab=vr}
C {lab_pin.sym} 480 -100 0 0 {name=p38 lab=vr}
C {lab_pin.sym} 520 -70 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=p40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -100 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 -130 0 1 {name=p41 lab=vr}
C {lab_pin.sym} 730 -100 0 0 {name=p42 lab=vr}
C {lab_pin.sym} 770 -70 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 770 -100 0 1 {name=p44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -100 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -130 0 1 {name=p45 lab=vr}
C {lab_pin.sym} 980 -100 0 0 {name=p46 lab=vr}
C {lab_pin.sym} 1020 -70 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=p48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 -100 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 -130 0 1 {name=p49 lab=vr}
C {lab_pin.sym} 1230 -100 0 0 {name=p50 lab=vr}
C {lab_pin.sym} 1270 -70 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1270 -100 0 1 {name=p52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 70 0 1 {name=p53 lab=vr}
C {lab_pin.sym} -20 100 0 0 {name=p54 lab=vr}
C {lab_pin.sym} 20 130 0 1 {name=p55 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 100 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 70 0 1 {name=p57 lab=vr}
C {lab_pin.sym} 230 100 0 0 {name=p58 lab=vr}
C {lab_pin.sym} 270 130 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=p60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 70 0 1 {name=p61 lab=vr}
C {lab_pin.sym} 480 100 0 0 {name=p62 lab=vr}
C {lab_pin.sym} 520 130 0 1 {name=p63 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=p64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 100 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 70 0 1 {name=p65 lab=vr}
C {lab_pin.sym} 730 100 0 0 {name=p66 lab=vr}
C {lab_pin.sym} 770 130 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 770 100 0 1 {name=p68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 100 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 70 0 1 {name=p69 lab=vr}
C {lab_pin.sym} 980 100 0 0 {name=p70 lab=vr}
C {lab_pin.sym} 1020 130 0 1 {name=p71 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=p72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1250 100 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1270 70 0 1 {name=p73 lab=vr}
C {lab_pin.sym} 1230 100 0 0 {name=p74 lab=vr}
C {lab_pin.sym} 1270 130 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 1270 100 0 1 {name=p76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=p77 lab=vr}
C {lab_pin.sym} -20 300 0 0 {name=p78 lab=vr}
C {lab_pin.sym} 20 330 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 250 300 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 270 0 1 {name=p81 lab=vr}
C {lab_pin.sym} 230 300 0 0 {name=p82 lab=vr}
C {lab_pin.sym} 270 330 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=p84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 270 0 1 {name=p85 lab=vr}
C {lab_pin.sym} 480 300 0 0 {name=p86 lab=vr}
C {lab_pin.sym} 520 330 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=p88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 300 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 270 0 1 {name=p89 lab=vr}
C {lab_pin.sym} 730 300 0 0 {name=p90 lab=vr}
C {lab_pin.sym} 770 330 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 770 300 0 1 {name=p92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 270 0 1 {name=p93 lab=vr}
C {lab_pin.sym} 980 300 0 0 {name=p94 lab=vr}
C {lab_pin.sym} 1020 330 0 1 {name=p95 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=p96 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 300 0 0 {name=RPTAT w=1u l=52.56u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1250 270 0 1 {name=p97 lab=vb}
C {lab_pin.sym} 1250 330 0 1 {name=p98 lab=vr}
T {four legs of 1u x 52.56u: 54.7 mV / 1 uA at 27 C} 1210 350 0 0 0.15 0.15 {}
