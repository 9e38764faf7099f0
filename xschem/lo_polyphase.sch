v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO polyphase stage} -200 -600 0 0 0.4 0.4 {}
T {Each output takes a series R from its own phase and a series C from the phase 90 degrees behind it, so the wanted sequence passes and the other is cancelled where wRC = 1. The quadrature network ahead of it leaves up to 1.8 dB between I and Q at the res and cap corners, and this stage cuts that to about 0.2 dB. Its half coils to lob are in the top} -200 -560 0 0 0.2 0.2 {}
N -200 -300 100 -300 {lab=ai_p}
N 160 -300 500 -300 {lab=loi_p}
N -200 -100 100 -100 {lab=aq_p}
N 160 -100 500 -100 {lab=loq_p}
N -200 100 100 100 {lab=ai_n}
N 160 100 500 100 {lab=loi_n}
N -200 300 100 300 {lab=aq_n}
N 160 300 500 300 {lab=loq_n}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=ai_p}
C {ipin.sym} -200 100 0 0 {name=p2 lab=ai_n}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=aq_p}
C {ipin.sym} -200 300 0 0 {name=p4 lab=aq_n}
C {opin.sym} 500 -300 0 0 {name=p5 lab=loi_p}
C {opin.sym} 500 100 0 0 {name=p6 lab=loi_n}
C {opin.sym} 500 -100 0 0 {name=p7 lab=loq_p}
C {opin.sym} 500 300 0 0 {name=p8 lab=loq_n}
C {iopin.sym} -200 450 0 1 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 130 -300 3 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, the unit of the quadrature network} 110 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 -100 3 0 {name=R2 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, as R1} 110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 100 3 0 {name=R3 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, as R1} 110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 300 3 0 {name=R4 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, as R1} 110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -300 0 0 {name=C1 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -330 0 1 {name=l1 lab=aq_n}
C {lab_pin.sym} 800 -270 0 1 {name=l2 lab=loi_p}
T {72 fF, 102 ohm at 21.7 GHz, the kit's value of R1} 820 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=C2 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l3 lab=ai_p}
C {lab_pin.sym} 800 -70 0 1 {name=l4 lab=loq_p}
T {72 fF, as C1} 820 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=C3 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 70 0 1 {name=l5 lab=aq_p}
C {lab_pin.sym} 800 130 0 1 {name=l6 lab=loi_n}
T {72 fF, as C1} 820 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C4 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 270 0 1 {name=l7 lab=ai_n}
C {lab_pin.sym} 800 330 0 1 {name=l8 lab=loq_n}
T {72 fF, as C1} 820 280 0 0 0.2 0.2 {}
