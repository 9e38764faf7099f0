v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -430 20 -500 {lab=outp}
N 920 -430 920 -500 {lab=outp}
N 20 -500 920 -500 {lab=outp}
N 920 -500 1000 -500 {lab=outp}
N 320 -430 320 -460 {lab=outn}
N 620 -430 620 -460 {lab=outn}
N 320 -460 620 -460 {lab=outn}
N 620 -460 1000 -460 {lab=outn}
N -100 -260 -20 -260 {lab=lop}
N -20 -400 -20 -260 {lab=lop}
N -20 -260 580 -260 {lab=lop}
N 580 -400 580 -260 {lab=lop}
N -100 -230 280 -230 {lab=lon}
N 280 -400 280 -230 {lab=lon}
N 280 -230 880 -230 {lab=lon}
N 880 -400 880 -230 {lab=lon}
N 20 -370 20 -320 {lab=tp}
N 320 -370 320 -320 {lab=tp}
N 20 -320 320 -320 {lab=tp}
N 20 -320 20 -100 {lab=tp}
N 20 -100 20 -30 {lab=tp}
N 20 -100 620 -100 {lab=tp}
N 620 -100 620 -30 {lab=tp}
N 620 -370 620 -320 {lab=tn}
N 920 -370 920 -320 {lab=tn}
N 620 -320 920 -320 {lab=tn}
N 920 -320 920 130 {lab=tn}
N 620 130 920 130 {lab=tn}
N 20 130 620 130 {lab=tn}
N 20 130 20 170 {lab=tn}
N 620 130 620 170 {lab=tn}
N -100 0 -20 0 {lab=g1p}
N -100 200 -20 200 {lab=g1n}
N 520 0 580 0 {lab=g2p}
N 520 200 580 200 {lab=g2n}
N 20 30 20 60 {lab=s1p}
N 20 230 20 260 {lab=s1n}
N 620 30 620 60 {lab=s2p}
N 620 230 620 260 {lab=s2n}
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
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {primary, strong inversion near 0.15 mA a finger, where its gm3 is negative} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.25u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {primary, strong inversion near 0.15 mA a finger, where its gm3 is negative} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.25u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {secondary, moderate inversion near 4 uA a finger; 13 fingers against 16 cancel the summed gm3 at every corner} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M4 l=0.25u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {secondary, moderate inversion near 4 uA a finger; 13 fingers against 16 cancel the summed gm3 at every corner} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -400 0 1 {name=l20 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 320 -400 0 1 {name=l24 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 920 -400 0 1 {name=l32 lab=vss}
T {three emitters keep fT near 230 GHz at 1.25 mA and out of high injection, which buys 55 mV of primary Vds at slow_cold} 960 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -500 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1000 -460 0 1 {name=l34 lab=outn}
C {lab_pin.sym} -100 -260 0 0 {name=l35 lab=lop}
C {lab_pin.sym} -100 -230 0 0 {name=l36 lab=lon}
C {lab_pin.sym} -100 0 0 0 {name=l37 lab=g1p}
C {lab_pin.sym} -100 200 0 0 {name=l38 lab=g1n}
C {lab_pin.sym} 520 0 0 0 {name=l39 lab=g2p}
C {lab_pin.sym} 520 200 0 0 {name=l40 lab=g2n}
C {lab_pin.sym} 20 60 0 1 {name=l41 lab=s1p}
C {lab_pin.sym} 20 260 0 1 {name=l42 lab=s1n}
C {lab_pin.sym} 620 60 0 1 {name=l43 lab=s2p}
C {lab_pin.sym} 620 260 0 1 {name=l44 lab=s2n}
C {lab_pin.sym} 320 -320 0 1 {name=l45 lab=tp}
C {lab_pin.sym} 620 -320 0 0 {name=l46 lab=tn}
