v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {opin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=lop}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=lon}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=g1p}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=g1n}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=g2p}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=g2n}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=s1p}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=s1n}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=s2p}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=s2n}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g1p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1p}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {primary, strong inversion near 0.15 mA a finger, where its gm3 is negative} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tn}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=g1n}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=s1n}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {primary, strong inversion near 0.15 mA a finger, where its gm3 is negative} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.25u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=g2p}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=s2p}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {secondary, moderate inversion near 4 uA a finger; 13 fingers against 16 cancel the summed gm3 at every corner} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.25u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=tn}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=g2n}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=s2n}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {secondary, moderate inversion near 4 uA a finger; 13 fingers against 16 cancel the summed gm3 at every corner} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -430 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -20 -400 0 0 {name=l18 lab=lop}
C {lab_pin.sym} 20 -370 0 1 {name=l19 lab=tp}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 320 -430 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 280 -400 0 0 {name=l22 lab=lon}
C {lab_pin.sym} 320 -370 0 1 {name=l23 lab=tp}
C {lab_pin.sym} 320 -400 0 1 {name=l24 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=lop}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=tn}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 920 -430 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 880 -400 0 0 {name=l30 lab=lon}
C {lab_pin.sym} 920 -370 0 1 {name=l31 lab=tn}
C {lab_pin.sym} 920 -400 0 1 {name=l32 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 960 -420 0 0 0.2 0.2 {}
