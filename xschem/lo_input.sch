v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -100 0 -100 {lab=lo_p}
N 0 -100 170 -100 {lab=lo_p}
N 0 -100 0 -30 {lab=lo_p}
N -200 100 0 100 {lab=lo_n}
N 0 100 170 100 {lab=lo_n}
N 0 30 0 100 {lab=lo_n}
N 230 -100 450 -100 {lab=lop}
N 450 -100 600 -100 {lab=lop}
N 450 -80 450 -100 {lab=lop}
N 230 100 450 100 {lab=lon}
N 450 100 600 100 {lab=lon}
N 450 80 450 100 {lab=lon}
N 450 -20 450 0 {lab=lob}
N 450 0 450 20 {lab=lob}
N 450 0 650 0 {lab=lob}
N 650 0 750 0 {lab=lob}
N 650 -30 650 0 {lab=lob}
N 650 -230 650 -90 {lab=vdd}
N 650 -300 650 -230 {lab=vdd}
C {iopin.sym} 650 -300 3 0 {name=p1 lab=vdd}
C {iopin.sym} -200 250 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -200 100 0 0 {name=p4 lab=lo_n}
C {opin.sym} 600 -100 0 0 {name=p5 lab=lop}
C {opin.sym} 600 100 0 0 {name=p6 lab=lon}
C {iopin.sym} 750 0 0 0 {name=p7 lab=lob}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm differential termination} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -100 3 0 {name=C1 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF, 7 ohm at 21.6 GHz} 160 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 3 0 {name=C2 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
T {1 pF, 7 ohm at 21.6 GHz} 160 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 650 -60 0 0 {name=R2 w=0.5e-6 l=55.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {0.77 kohm of rsil, whose resistance rises with heat: delta is about 0.057 V at fast_cold, where the quad Vce is largest, and 0.121 V at slow_hot, which keeps the quad out of saturation on +3 dBm LO peaks behind the extracted buffer} 670 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -50 2 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm, far above the base load at 21.6 GHz} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 50 0 0 {name=R4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm, far above the base load at 21.6 GHz} 470 30 0 0 0.2 0.2 {}
