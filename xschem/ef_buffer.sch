v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Emitter follower buffer} -300 -420 0 0 0.4 0.4 {}
T {Nx = 4: 1.3 mA an emitter at 5.3 mA keeps fT high, and 0.4 mA at 1.5 mA still works} 460 -150 0 0 0.2 0.2 {}
T {100 ohm stoppers: series loss ahead of the negative input resistance above 20 GHz. Larger ones cost buffer gain} 100 -350 0 0 0.2 0.2 {}
T {490 ohm and about 100 fF to vss: damps common mode, which the 100 ohm load leaves free. A smaller resistor loads the 24 GHz output} 600 40 0 0 0.2 0.2 {}
T {Each sink is 24 fingers of 4/0.13 um against the diode's 2 identical fingers, so 5.3 mA from 440 uA and 1.5 mA from 127 uA. The cross drive below carries much of the load current, so the followers keep their linearity at 12 times the diode where class A needed 15. 4 um fingers halve the transistors that the extracted buffer brings into every whole-circuit run. Keep L at minimum: the sinks enter triode at the emitter troughs, and at 0.3 um OP1dB fell 0.5 dB at slow_cold and the common-mode tank conductance 0.5 mS at fast_cold} 100 340 0 0 0.2 0.2 {}
T {Draw the sinks and the diode in two rows of 4/0.13 um fingers, each sink quadrant one run of 12 fingers on shared diffusion: M1 and M2 crossed by quadrant, a diode finger at the centre of each row, the series device above on the axis, a dummy at each end of each row. Keep each sink drain bus to its own quadrant, so rf_p and rf_n carry little wiring and almost no coupling} 100 380 0 0 0.2 0.2 {}
T {Series device with its gate at vdd: it holds the diode's drain near the emitter level at slow_cold, where OP1dB binds, and the sinks there carry their share within 1 %. At the fast corners the drain stays below the emitter, and at fast_hot the sinks run 10 % high in high-linearity and 23 % in low-power} 1680 -120 0 0 0.2 0.2 {}
N 0 -250 420 -250 {lab=vdd}
N 420 -250 1120 -250 {lab=vdd}
N 1120 -250 1560 -250 {lab=vdd}
N 0 300 420 300 {lab=vss}
N 420 300 560 300 {lab=vss}
N 560 300 1120 300 {lab=vss}
N 1120 300 1260 300 {lab=vss}
N 1260 300 1620 300 {lab=vss}
C {lab_pin.sym} 0 -250 0 0 {name=p52 lab=vdd}
C {lab_pin.sym} 0 300 0 0 {name=p53 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=outn}
C {opin.sym} -250 -40 0 0 {name=p5 lab=rf_p}
C {opin.sym} -250 -20 0 0 {name=p6 lab=rf_n}
C {ipin.sym} -300 0 0 0 {name=p7 lab=ibf}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
N 420 -130 420 -250 {lab=vdd}
N 380 -100 340 -100 {lab=basep}
N 340 -100 300 -100 {lab=basep}
C {lab_pin.sym} 340 -100 0 0 {name=p9 lab=basep}
N 420 -70 420 0 {lab=rf_p}
C {lab_pin.sym} 420 -100 0 1 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1100 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
N 1120 -130 1120 -250 {lab=vdd}
N 1080 -100 1040 -100 {lab=basen}
N 1040 -100 1000 -100 {lab=basen}
C {lab_pin.sym} 1040 -100 0 0 {name=p13 lab=basen}
N 1120 -70 1120 0 {lab=rf_n}
C {lab_pin.sym} 1120 -100 0 1 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -130 0 0 {name=R1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 -160 300 -190 {lab=outp}
N 300 -190 100 -190 {lab=outp}
C {lab_pin.sym} 100 -190 0 0 {name=p16 lab=outp}
C {sg13g2_pr/rppd.sym} 1000 -130 0 0 {name=R2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 -160 1000 -190 {lab=outn}
N 1000 -190 800 -190 {lab=outn}
C {lab_pin.sym} 800 -190 0 0 {name=p18 lab=outn}
C {sg13g2_pr/rppd.sym} 560 60 0 0 {name=R3 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 420 0 560 0 {lab=rf_p}
N 560 0 700 0 {lab=rf_p}
N 560 0 560 30 {lab=rf_p}
C {lab_pin.sym} 700 0 0 1 {name=p20 lab=rf_p}
C {sg13g2_pr/cap_cmim.sym} 560 150 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 560 90 560 120 {lab=dampp}
C {lab_pin.sym} 560 120 0 1 {name=p22 lab=dampp}
N 560 180 560 300 {lab=vss}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=R4 w=1e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1120 0 1260 0 {lab=rf_n}
N 1260 0 1400 0 {lab=rf_n}
N 1260 0 1260 30 {lab=rf_n}
C {lab_pin.sym} 1400 0 0 1 {name=p24 lab=rf_n}
C {sg13g2_pr/cap_cmim.sym} 1260 150 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 1260 90 1260 120 {lab=dampn}
C {lab_pin.sym} 1260 120 0 1 {name=p26 lab=dampn}
N 1260 180 1260 300 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M1 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 0 420 70 {lab=rf_p}
N 420 130 420 300 {lab=vss}
N 380 100 300 100 {lab=gatep}
N 300 100 220 100 {lab=gatep}
C {lab_pin.sym} 420 100 0 1 {name=p31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M2 l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 0 1120 70 {lab=rf_n}
N 1120 130 1120 300 {lab=vss}
N 1080 100 1000 100 {lab=gaten}
N 1000 100 920 100 {lab=gaten}
C {lab_pin.sym} 1120 100 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 10 1620 40 {lab=diode_drain}
N 1620 40 1620 70 {lab=diode_drain}
C {lab_pin.sym} 1620 40 0 1 {name=p36 lab=diode_drain}
N 1620 130 1620 300 {lab=vss}
C {lab_pin.sym} 1580 100 0 0 {name=p37 lab=ibf}
C {lab_pin.sym} 1620 100 0 1 {name=p39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -50 1620 -80 {lab=ibf}
N 1580 -20 1560 -20 {lab=vdd}
N 1560 -20 1560 -250 {lab=vdd}
C {lab_pin.sym} 1620 -80 0 1 {name=p40 lab=ibf}
C {lab_pin.sym} 1620 -20 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p44 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=p45 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=p47 lab=vss}
T {end dummies} 1760 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 70 0 1 {name=p48 lab=vss}
C {lab_pin.sym} 1930 100 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 1970 130 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 1970 100 0 1 {name=p51 lab=vss}
T {C3 and C4, 8 by 8 um (about 100 fF): each sink's gate follows the opposite output, so the sink pulls harder on its own output's down-swing and the follower's current swings less. More capacitance lifts the tank's Q through the cross loop, so the tank compresses at a smaller swing. 10 by 10 um gave 0.5 dB more gain but OP1dB 0.3 dB lower at slow_hot, and 7 by 7 um lost 0.1 dB of OP1dB there} -300 210 0 0 0.2 0.2 {}
T {R5 and R6, rsil 1/10 um (about 80 ohm), bias each gate from ibf. So low a resistance lets the gate lead the opposite output at 24 GHz, and the sink then takes part of the emitter's capacitive current too. With 5 kohm OP1dB was 1 dB lower, with 44 and 150 ohm 0.2 dB lower} -300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 160 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 220 100 220 130 {lab=gatep}
C {lab_pin.sym} 220 190 0 0 {name=p54 lab=rf_n}
C {sg13g2_pr/rsil.sym} 300 160 0 0 {name=R5 w=1e-6 l=10e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 300 100 300 130 {lab=gatep}
C {lab_pin.sym} 300 190 0 1 {name=p55 lab=ibf}
C {lab_pin.sym} 300 100 0 1 {name=p56 lab=gatep}
C {sg13g2_pr/cap_cmim.sym} 920 160 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 920 100 920 130 {lab=gaten}
C {lab_pin.sym} 920 190 0 0 {name=p57 lab=rf_p}
C {sg13g2_pr/rsil.sym} 1000 160 0 0 {name=R6 w=1e-6 l=10e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 1000 100 1000 130 {lab=gaten}
C {lab_pin.sym} 1000 190 0 1 {name=p58 lab=ibf}
C {lab_pin.sym} 1000 100 0 1 {name=p59 lab=gaten}
