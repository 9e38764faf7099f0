v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC load} -300 -200 0 0 0.4 0.4 {}
T {The 0.45 nH half coils are in the top, because the coil model stays outside every cell. 1.2 kohm a side damps both modes and keeps the least tank conductance near 0.5 mS at fast_cold. 900 ohm cost 0.6 dB of gain at slow_hot with the extracted signal path} 640 -110 0 0 0.2 0.2 {}
T {about 16.4 fF across the tank. The extracted followers and input networks add their own load, so the plate is 2.5 fF smaller than with the blocks from their schematics. A smaller one moves fast_cold's 1 dB point past -10 dBm in and the quad's Vce over 1.6 V} 380 140 0 0 0.2 0.2 {}
N 200 -150 600 -150 {lab=vdd}
N 300 -150 300 -30 {lab=vdd}
N 600 -150 600 -30 {lab=vdd}
N 300 30 300 100 {lab=outp}
N 200 100 420 100 {lab=outp}
N 600 30 600 100 {lab=outn}
N 480 100 700 100 {lab=outn}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=outn}
C {lab_pin.sym} 200 -150 0 0 {name=p10 lab=vdd}
C {sg13g2_pr/rppd.sym} 300 0 2 0 {name=R1 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 2 0 {name=R2 w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 450 100 3 0 {name=C1 model=cap_cmim w=3.25e-6 l=3.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 100 0 0 {name=p9 lab=outp}
C {lab_pin.sym} 700 100 0 1 {name=p11 lab=outn}
