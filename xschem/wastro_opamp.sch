v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=vbp}
C {opin.sym} -200 -280 0 0 {name=p7 lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MTAIL l=8u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=p8 lab=tailp}
C {lab_pin.sym} -20 -300 0 0 {name=p9 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=p10 lab=vdda}
C {lab_pin.sym} 20 -300 0 1 {name=p11 lab=vdda}
T {tail 1.5 uA, same density as MPA} -40 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -300 0 0 {name=MTAILC l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -270 0 1 {name=p12 lab=tail}
C {lab_pin.sym} 230 -300 0 0 {name=p13 lab=vbpc}
C {lab_pin.sym} 270 -330 0 1 {name=p14 lab=tailp}
C {lab_pin.sym} 270 -300 0 1 {name=p15 lab=vdda}
T {cascode, same density as MPAC} 210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MINP l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=p16 lab=foldl}
C {lab_pin.sym} 480 -300 0 0 {name=p17 lab=inp}
C {lab_pin.sym} 520 -330 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 520 -300 0 1 {name=p19 lab=tail}
T {40u/4u: weak inversion for gm, area for offset, own well at tail for headroom} 460 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -300 0 0 {name=MINN l=4u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -270 0 1 {name=p20 lab=foldr}
C {lab_pin.sym} 730 -300 0 0 {name=p21 lab=inn}
C {lab_pin.sym} 770 -330 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 770 -300 0 1 {name=p23 lab=tail}
T {matched to MINP} 710 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=MSINKL l=16u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=p24 lab=foldl}
C {lab_pin.sym} 980 -300 0 0 {name=p25 lab=vbn}
C {lab_pin.sym} 1020 -270 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=p27 lab=vss}
T {sink 1.1 uA, 3.5u/16u: long for matching, offset share} 960 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 -300 0 0 {name=MSINKR l=16u w=3.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 1 {name=p28 lab=foldr}
C {lab_pin.sym} 1230 -300 0 0 {name=p29 lab=vbn}
C {lab_pin.sym} 1270 -270 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 1270 -300 0 1 {name=p31 lab=vss}
T {matched to MSINKL} 1210 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MCASL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p32 lab=mirror}
C {lab_pin.sym} -20 -100 0 0 {name=p33 lab=vbnc}
C {lab_pin.sym} 20 -70 0 1 {name=p34 lab=foldl}
C {lab_pin.sym} 20 -100 0 1 {name=p35 lab=vss}
T {folding cascode 0.37 uA} -40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -100 0 0 {name=MCASR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=p36 lab=out}
C {lab_pin.sym} 230 -100 0 0 {name=p37 lab=vbnc}
C {lab_pin.sym} 270 -70 0 1 {name=p38 lab=foldr}
C {lab_pin.sym} 270 -100 0 1 {name=p39 lab=vss}
T {matched to MCASL} 210 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MLOADL l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=p40 lab=loadl}
C {lab_pin.sym} 480 -100 0 0 {name=p41 lab=mirror}
C {lab_pin.sym} 520 -130 0 1 {name=p42 lab=vdda}
C {lab_pin.sym} 520 -100 0 1 {name=p43 lab=vdda}
T {load mirror 0.37 uA, L=8u: ro, small gates keep the mirror pole high} 460 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -100 0 0 {name=MLOADR l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -70 0 1 {name=p44 lab=loadr}
C {lab_pin.sym} 730 -100 0 0 {name=p45 lab=mirror}
C {lab_pin.sym} 770 -130 0 1 {name=p46 lab=vdda}
C {lab_pin.sym} 770 -100 0 1 {name=p47 lab=vdda}
T {matched to MLOADL} 710 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MLOADCL l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=p48 lab=mirror}
C {lab_pin.sym} 980 -100 0 0 {name=p49 lab=vbpl}
C {lab_pin.sym} 1020 -130 0 1 {name=p50 lab=loadl}
C {lab_pin.sym} 1020 -100 0 1 {name=p51 lab=vdda}
T {4u/1u: low Vsg, so out can sit at vbp} 960 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -100 0 0 {name=MLOADCR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -70 0 1 {name=p52 lab=out}
C {lab_pin.sym} 1230 -100 0 0 {name=p53 lab=vbpl}
C {lab_pin.sym} 1270 -130 0 1 {name=p54 lab=loadr}
C {lab_pin.sym} 1270 -100 0 1 {name=p55 lab=vdda}
T {matched to MLOADCL} 1210 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MBN l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=p56 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=p57 lab=vbp}
C {lab_pin.sym} 20 70 0 1 {name=p58 lab=vdda}
C {lab_pin.sym} 20 100 0 1 {name=p59 lab=vdda}
T {0.29 uA, uncascoded: vbn rises first at start-up} -40 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=MBND l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 70 0 1 {name=p60 lab=vbn}
C {lab_pin.sym} 230 100 0 0 {name=p61 lab=vbn}
C {lab_pin.sym} 270 130 0 1 {name=p62 lab=vss}
C {lab_pin.sym} 270 100 0 1 {name=p63 lab=vss}
T {a quarter of a sink} 210 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MBNC l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=p64 lab=vbnc}
C {lab_pin.sym} 480 100 0 0 {name=p65 lab=vbp}
C {lab_pin.sym} 520 70 0 1 {name=p66 lab=vdda}
C {lab_pin.sym} 520 100 0 1 {name=p67 lab=vdda}
T {0.29 uA, small gate on vbp} 460 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=MBNCD l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=p68 lab=vbnc}
C {lab_pin.sym} 730 100 0 0 {name=p69 lab=vbnc}
C {lab_pin.sym} 770 130 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 770 100 0 1 {name=p71 lab=vss}
T {0.5u/40u: fold nodes at 0.45 to 0.7 V} 710 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MBPS l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p72 lab=vbpc}
C {lab_pin.sym} 980 100 0 0 {name=p73 lab=vbn}
C {lab_pin.sym} 1020 130 0 1 {name=p74 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=p75 lab=vss}
T {0.29 uA, uncascoded: vbpc sits near 0.8 V at 3.0 V} 960 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 100 0 0 {name=MBPCU l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 130 0 1 {name=p76 lab=bpcu}
C {lab_pin.sym} 1230 100 0 0 {name=p77 lab=bpcu}
C {lab_pin.sym} 1270 70 0 1 {name=p78 lab=vdda}
C {lab_pin.sym} 1270 100 0 1 {name=p79 lab=vdda}
T {with MBPCL: vbpc 2.1 V below vdda, MPA 0.4 V past saturation} 1210 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MBPCL l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p80 lab=vbpc}
C {lab_pin.sym} -20 300 0 0 {name=p81 lab=vbpc}
C {lab_pin.sym} 20 270 0 1 {name=p82 lab=bpcu}
C {lab_pin.sym} 20 300 0 1 {name=p83 lab=bpcu}
T {wide, own well: adds one threshold} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 300 0 0 {name=MBLS l=16u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 270 270 0 1 {name=p84 lab=bpls}
C {lab_pin.sym} 230 300 0 0 {name=p85 lab=vbn}
C {lab_pin.sym} 270 330 0 1 {name=p86 lab=vss}
C {lab_pin.sym} 270 300 0 1 {name=p87 lab=vss}
T {0.29 uA} 210 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MBLSC l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=p88 lab=vbpl}
C {lab_pin.sym} 480 300 0 0 {name=p89 lab=vbnc}
C {lab_pin.sym} 520 330 0 1 {name=p90 lab=bpls}
C {lab_pin.sym} 520 300 0 1 {name=p91 lab=vss}
T {cascode} 460 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 300 0 0 {name=MBPLD l=17u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 770 330 0 1 {name=p92 lab=vbpl}
C {lab_pin.sym} 730 300 0 0 {name=p93 lab=vbpl}
C {lab_pin.sym} 770 270 0 1 {name=p94 lab=vdda}
C {lab_pin.sym} 770 300 0 1 {name=p95 lab=vdda}
T {0.5u/17u: vbpl about 1.45 V below vdda} 710 350 0 0 0.15 0.15 {}
