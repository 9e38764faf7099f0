v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO quadrature network} -200 -600 0 0 0.4 0.4 {}
T {The I output takes a series R and a shunt C, the Q output a series C and a shunt R, so with equal loads the Q output is jwRC times the I output whatever that load is. The half coils from each output to lob (in the top) resonate the polyphase stage behind it and carry the bias, and the series coils at the port (also in the top) match the network's 100 - j100 ohm to the source} -200 -560 0 0 0.2 0.2 {}
N -200 -100 -130 -100 {lab=lo_p}
N -70 -100 0 -100 {lab=xp}
N 0 -100 100 -100 {lab=xp}
N 0 -300 0 -100 {lab=xp}
N 0 -300 100 -300 {lab=xp}
N -200 100 -130 100 {lab=lo_n}
N -70 100 0 100 {lab=xn}
N 0 100 100 100 {lab=xn}
N 0 100 0 300 {lab=xn}
N 0 300 100 300 {lab=xn}
N 160 -100 300 -100 {lab=loi_p}
N 300 -100 500 -100 {lab=loi_p}
N 300 -100 300 -30 {lab=loi_p}
N 160 100 300 100 {lab=loi_n}
N 300 100 500 100 {lab=loi_n}
N 300 30 300 100 {lab=loi_n}
N 160 -300 700 -300 {lab=loq_p}
N 700 -300 900 -300 {lab=loq_p}
N 700 -300 700 -180 {lab=loq_p}
N 700 -120 700 0 {lab=rq}
N 700 0 700 120 {lab=rq}
N 160 300 700 300 {lab=loq_n}
N 700 300 900 300 {lab=loq_n}
N 700 180 700 300 {lab=loq_n}
N 1100 -400 1100 -180 {lab=vdd}
N 1100 -120 1100 0 {lab=lob}
N 1100 0 1200 0 {lab=lob}
C {iopin.sym} 1100 -400 3 0 {name=p1 lab=vdd}
C {iopin.sym} -200 450 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -200 100 0 0 {name=p4 lab=lo_n}
C {opin.sym} 500 -100 0 0 {name=p5 lab=loi_p}
C {opin.sym} 500 100 0 0 {name=p6 lab=loi_n}
C {opin.sym} 900 -300 0 0 {name=p7 lab=loq_p}
C {opin.sym} 900 300 0 0 {name=p8 lab=loq_n}
C {iopin.sym} 1200 0 0 0 {name=p9 lab=lob}
C {sg13g2_pr/cap_cmim.sym} -100 -100 3 0 {name=C1 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF DC block, 7 ohm at 21.6 GHz} -160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 100 3 0 {name=C2 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF DC block} -160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 -100 3 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm a side, 200 ohm differential, where the input takes 100 - j100 ohm and one series coil a side matches it} 110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 130 100 3 0 {name=R2 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, as R1} 110 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3 w=4.83e-6 l=4.83e-6 model=cap_cmim spiceprefix=X m=1}
T {37 fF across, half of C4 as the kit models both with their edges, 1/(wC) = 200 ohm at 21.7 GHz} 320 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 130 -300 3 0 {name=C4 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
T {72 fF a side, so that wRC = 1 at 21.7 GHz with R1 as the kit models it} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 130 300 3 0 {name=C5 w=6.85e-6 l=6.85e-6 model=cap_cmim spiceprefix=X m=1}
T {72 fF, as C4} 90 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -150 0 0 {name=R3 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Two of R1 in series, 200 ohm across, so every resistor of the network is one unit} 720 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=R4 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, as R3} 720 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1100 -150 0 0 {name=R5 w=0.5e-6 l=55.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {0.77 kohm of rsil for delta, as in the LO input of the double-sideband top. bias_gen sinks its current, and both quads take their base current through it} 1120 -170 0 0 0.2 0.2 {}
