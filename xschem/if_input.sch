v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=if_p}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=if_n}
C {opin.sym} -400 -360 0 0 {name=p3 lab=g1p}
C {opin.sym} -400 -340 0 0 {name=p4 lab=g1n}
C {opin.sym} -400 -320 0 0 {name=p5 lab=g2p}
C {opin.sym} -400 -300 0 0 {name=p6 lab=g2n}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vb1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=vb2}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=if_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=if_n}
T {100 ohm differential with the gate bias resistors across it} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 w=36.3e-6 l=36.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=if_p}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=g1p}
T {2 pF against 78 fF of gate, 0.3 dB} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 w=36.3e-6 l=36.3e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 170 0 1 {name=l5 lab=if_n}
C {lab_pin.sym} 300 230 0 1 {name=l6 lab=g1n}
T {2 pF against 78 fF of gate, 0.3 dB} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 w=26.9e-6 l=26.9e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=if_p}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=g2p}
T {1.1 pF against 42 fF of gate, the primary line's divider, so both gates see one IF} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C4 w=26.9e-6 l=26.9e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 600 170 0 1 {name=l9 lab=if_n}
C {lab_pin.sym} 600 230 0 1 {name=l10 lab=g2n}
T {1.1 pF against 42 fF of gate, the primary line's divider, so both gates see one IF} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=vb1}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=g1p}
T {0.75 kohm, so the primary gates follow vb1 within 2 ns after enable and the output settles without a long tail} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R3 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l13 lab=vb1}
C {lab_pin.sym} 900 230 0 1 {name=l14 lab=g1n}
T {0.75 kohm, as R2} 960 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R4 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=vb2}
C {lab_pin.sym} 1200 30 0 1 {name=l16 lab=g2p}
T {3 kohm, so the secondary gates follow vb2 within about 3 ns} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R5 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l17 lab=vb2}
C {lab_pin.sym} 1200 230 0 1 {name=l18 lab=g2n}
T {3 kohm, as R4} 1260 180 0 0 0.2 0.2 {}
