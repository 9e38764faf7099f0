v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC load} -300 -200 0 0 0.4 0.4 {}
T {The 0.45 nH half coils are in the top, because the coil model stays outside every cell. 1.2 kohm a side damps both modes and keeps the least tank conductance at 0.8 mS at fast_cold with the push-pull buffer, whose followers take the tank nodes' own conductance below zero at 24 GHz. 900 ohm cost 0.6 dB of gain at slow_hot with the extracted signal path} 640 -110 0 0 0.2 0.2 {}
T {About 27 fF from each node to vss replaces the 2.85 um cross capacitor. The differential tuning stays the same, since a cross capacitor counts double for it, but the common mode at twice LO (43.2 GHz) now sees the plates as well, where it used to meet about 90 ohm. That raised OP1dB 0.3 dB at slow_hot with the whole circuit extracted} 200 280 0 0 0.2 0.2 {}
N 200 -150 600 -150 {lab=vdd}
N 300 -150 300 -30 {lab=vdd}
N 600 -150 600 -30 {lab=vdd}
N 300 30 300 100 {lab=outp}
N 200 100 250 100 {lab=outp}
N 250 100 300 100 {lab=outp}
N 250 100 250 130 {lab=outp}
N 250 190 250 220 {lab=vss}
N 600 30 600 100 {lab=outn}
N 600 100 650 100 {lab=outn}
N 650 100 700 100 {lab=outn}
N 650 100 650 130 {lab=outn}
N 650 190 650 220 {lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {lab_pin.sym} 200 -150 0 0 {name=p10 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 0 2 0 {name=R1 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 2 0 {name=R2 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 250 160 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 650 160 0 0 {name=C3 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 220 0 0 {name=p12 lab=vss}
C {lab_pin.sym} 650 220 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 200 100 0 0 {name=p9 lab=outp}
C {lab_pin.sym} 700 100 0 1 {name=p11 lab=outn}
