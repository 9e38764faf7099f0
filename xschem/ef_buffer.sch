v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitter follower buffer} -300 -220 0 0 0.4 0.4 {}
T {Nx = 4: 1.5 mA an emitter at 6 mA keeps fT high, and 0.5 mA at 2 mA still works} -20 -150 0 0 0.2 0.2 {}
T {100 ohm stoppers: series loss ahead of the negative input resistance above 20 GHz. Larger ones cost buffer gain} 280 -120 0 0 0.2 0.2 {}
T {490 ohm and about 100 fF to vss: damps common mode, which the 100 ohm load leaves free. A smaller resistor loads the 24 GHz output} 580 -90 0 0 0.2 0.2 {}
T {Each sink is 60 fingers of 2/0.13 um against the diode's 4 identical fingers, so 6 mA from 400 uA and 2 mA from 133 uA, and the diode's threshold spread is half a single finger's. The sink drain capacitance loads the emitter at 24 GHz and set the output compression, so the width stays at 120 um. Keep L at minimum: the sinks enter triode at the emitter troughs, and at 0.3 um OP1dB fell 0.5 dB at slow_cold and the common-mode tank conductance 0.5 mS at fast_cold} 880 -60 0 0 0.2 0.2 {}
T {Draw the sinks, the diode and the series device as one row of 2/0.13 um fingers: two dummies at each end, the fingers of M1 and M2 interleaved, and the four diode fingers with the two series fingers at the centre} 880 -200 0 0 0.2 0.2 {}
T {Series device with its gate at vdd: it holds the diode's drain near the emitter level at slow_cold, where OP1dB binds, and the sinks there carry their share within 1 %. At the fast corners the drain stays below the emitter, and at fast_hot the sinks run 10 % high in high-linearity and 23 % in low-power} 1180 120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=outn}
C {opin.sym} -250 -40 0 0 {name=p5 lab=rf_p}
C {opin.sym} -250 -20 0 0 {name=p6 lab=rf_n}
C {ipin.sym} -300 0 0 0 {name=p7 lab=ibf}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=basep}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=rf_p}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 170 -30 0 1 {name=p12 lab=vdd}
C {lab_pin.sym} 130 0 0 0 {name=p13 lab=basen}
C {lab_pin.sym} 170 30 0 1 {name=p14 lab=rf_n}
C {lab_pin.sym} 170 0 0 1 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=p16 lab=outp}
C {lab_pin.sym} 300 30 0 1 {name=p17 lab=basep}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=p18 lab=outn}
C {lab_pin.sym} 400 30 0 1 {name=p19 lab=basen}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=p20 lab=rf_p}
C {lab_pin.sym} 600 30 0 1 {name=p21 lab=dampp}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=p22 lab=dampp}
C {lab_pin.sym} 600 130 0 1 {name=p23 lab=vss}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R4 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 1 {name=p24 lab=rf_n}
C {lab_pin.sym} 700 30 0 1 {name=p25 lab=dampn}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=p26 lab=dampn}
C {lab_pin.sym} 700 130 0 1 {name=p27 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p28 lab=rf_p}
C {lab_pin.sym} 880 0 0 0 {name=p29 lab=ibf}
C {lab_pin.sym} 920 30 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=M2 l=0.13u w=120u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=p32 lab=rf_n}
C {lab_pin.sym} 1030 0 0 0 {name=p33 lab=ibf}
C {lab_pin.sym} 1070 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 1070 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p36 lab=diode_drain}
C {lab_pin.sym} 1180 0 0 0 {name=p37 lab=ibf}
C {lab_pin.sym} 1220 30 0 1 {name=p38 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 1 {name=p40 lab=ibf}
C {lab_pin.sym} 1330 0 0 0 {name=p41 lab=vdd}
C {lab_pin.sym} 1370 30 0 1 {name=p42 lab=diode_drain}
C {lab_pin.sym} 1370 0 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p44 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=p47 lab=vss}
T {end dummies} 1460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 0 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 1630 0 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 1670 30 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 1670 0 0 1 {name=p51 lab=vss}
