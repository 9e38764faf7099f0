v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 0 -100 {lab=if_p}
N 0 -100 100 -100 {lab=if_p}
N 100 -100 170 -100 {lab=if_p}
N 100 -300 100 -100 {lab=if_p}
N 100 -300 170 -300 {lab=if_p}
N 0 -100 0 -30 {lab=if_p}
N -200 100 0 100 {lab=if_n}
N 0 100 100 100 {lab=if_n}
N 100 100 170 100 {lab=if_n}
N 100 100 100 300 {lab=if_n}
N 100 300 170 300 {lab=if_n}
N 0 30 0 100 {lab=if_n}
N 230 -100 400 -100 {lab=g1p}
N 400 -100 700 -100 {lab=g1p}
N 400 -80 400 -100 {lab=g1p}
N 230 100 400 100 {lab=g1n}
N 400 100 700 100 {lab=g1n}
N 400 80 400 100 {lab=g1n}
N 230 -300 550 -300 {lab=g2p}
N 550 -300 700 -300 {lab=g2p}
N 550 -320 550 -300 {lab=g2p}
N 230 300 550 300 {lab=g2n}
N 550 300 700 300 {lab=g2n}
N 550 320 550 300 {lab=g2n}
N 400 -20 400 0 {lab=vb1}
N 400 0 400 20 {lab=vb1}
N 400 0 700 0 {lab=vb1}
N 550 -450 550 -380 {lab=vb2}
N 550 380 550 450 {lab=vb2}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=if_p}
C {ipin.sym} -200 100 0 0 {name=p2 lab=if_n}
C {opin.sym} 700 -100 0 0 {name=p3 lab=g1p}
C {opin.sym} 700 100 0 0 {name=p4 lab=g1n}
C {opin.sym} 700 -300 0 0 {name=p5 lab=g2p}
C {opin.sym} 700 300 0 0 {name=p6 lab=g2n}
C {ipin.sym} 700 0 0 1 {name=p7 lab=vb1}
C {ipin.sym} 550 -450 1 0 {name=p8 lab=vb2}
C {iopin.sym} -200 450 0 1 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm differential with the gate bias resistors across it} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 3 0 {name=C1 w=36.3e-6 l=36.3e-6 model=cap_cmim spiceprefix=X m=1}
T {2 pF against 78 fF of gate, 0.3 dB} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 3 0 {name=C2 w=36.3e-6 l=36.3e-6 model=cap_cmim spiceprefix=X m=1}
T {2 pF against 78 fF of gate, 0.3 dB} 160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -300 3 0 {name=C3 w=26.9e-6 l=26.9e-6 model=cap_cmim spiceprefix=X m=1}
T {1.1 pF against 42 fF of gate, the primary line's divider, so both gates see one IF} 160 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 3 0 {name=C4 w=26.9e-6 l=26.9e-6 model=cap_cmim spiceprefix=X m=1}
T {1.1 pF against 42 fF of gate, the primary line's divider, so both gates see one IF} 160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -50 2 0 {name=R2 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.75 kohm, so the primary gates follow vb1 within 2 ns after enable and the output settles without a long tail} 420 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 50 0 0 {name=R3 w=1e-6 l=2.83e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.75 kohm, as R2} 420 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -350 0 0 {name=R4 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 450 0 1 {name=l1 lab=vb2}
T {3 kohm, so the secondary gates follow vb2 within about 3 ns} 570 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 350 2 0 {name=R5 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kohm, as R4} 570 330 0 0 0.2 0.2 {}
