v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=lo_n}
C {opin.sym} -400 -320 0 0 {name=p5 lab=lop}
C {opin.sym} -400 -300 0 0 {name=p6 lab=lon}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=lob}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=lo_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=lo_n}
T {100 ohm differential termination} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=lo_p}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=lop}
T {1 pF, 7 ohm at 21.6 GHz} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 w=25.6e-6 l=25.6e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 170 0 1 {name=l5 lab=lo_n}
C {lab_pin.sym} 300 230 0 1 {name=l6 lab=lon}
T {1 pF, 7 ohm at 21.6 GHz} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=1e-6 l=0.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=lbd}
T {with R2T about 0.71 kohm, so 107 uA sets delta to 0.076 V at 27 C} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 400 0 0 {name=R2T w=0.5e-6 l=30.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l13 lab=lbd}
C {lab_pin.sym} 600 430 0 1 {name=l14 lab=lob}
T {rsil, whose resistance rises with heat, so delta is 0.060 V at fast_cold, where the quad Vce is largest, and 0.101 V at slow_hot, which keeps the quad out of saturation on +3 dBm LO peaks} 660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l9 lab=lob}
C {lab_pin.sym} 900 30 0 1 {name=l10 lab=lop}
T {2 kohm, far above the base load at 21.6 GHz} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l11 lab=lob}
C {lab_pin.sym} 900 230 0 1 {name=l12 lab=lon}
T {2 kohm, far above the base load at 21.6 GHz} 960 180 0 0 0.2 0.2 {}
