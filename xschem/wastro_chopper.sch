v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=xm}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=y}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ym}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=sx}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=sxb}
C {opin.sym} -400 -140 0 0 {name=p9 lab=vbe}
C {opin.sym} -400 -120 0 0 {name=p10 lab=vbe5}
T {VBE TAP} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MX1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=x}
C {lab_pin.sym} -20 -300 0 0 {name=l12 lab=sx}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=vbe}
C {lab_pin.sym} 20 -300 0 1 {name=l14 lab=vss}
T {W=2u L=0.5u: Ron 0.8k to 2.1k, NMOS only since taps sit at 0.5 to 0.95 V} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MY1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l15 lab=y}
C {lab_pin.sym} 280 -300 0 0 {name=l16 lab=sxb}
C {lab_pin.sym} 320 -270 0 1 {name=l17 lab=vbe}
C {lab_pin.sym} 320 -300 0 1 {name=l18 lab=vss}
T {VBE5 TAP} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MY5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=ym}
C {lab_pin.sym} -20 -60 0 0 {name=l20 lab=sx}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=vbe5}
C {lab_pin.sym} 20 -60 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MX5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l23 lab=xm}
C {lab_pin.sym} 280 -60 0 0 {name=l24 lab=sxb}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=vbe5}
C {lab_pin.sym} 320 -60 0 1 {name=l26 lab=vss}
