v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=hl}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=on_n}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=hi}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=hi_n}
C {opin.sym} -400 -240 0 0 {name=p8 lab=vb1}
C {opin.sym} -400 -220 0 0 {name=p9 lab=vb2}
C {iopin.sym} -400 -200 0 0 {name=p10 lab=lob}
C {opin.sym} -400 -180 0 0 {name=p11 lab=ibf}
T {PTAT core} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=pa}
C {lab_pin.sym} 20 30 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l104 lab=vss}
T {unit emitter} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QB Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l105 lab=pb}
C {lab_pin.sym} 340 0 0 0 {name=l106 lab=pa}
C {lab_pin.sym} 380 30 0 1 {name=l107 lab=pe}
C {lab_pin.sym} 380 0 0 1 {name=l108 lab=vss}
T {8:1 emitters for delta-Vbe} 300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 1 {name=l109 lab=pe}
C {lab_pin.sym} 720 30 0 1 {name=l110 lab=vss}
T {sets PTAT core near 10 uA} 660 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MPA w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l111 lab=pa}
C {lab_pin.sym} 1060 0 0 0 {name=l112 lab=pb}
C {lab_pin.sym} 1100 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l114 lab=vdd}
T {wide for weak inversion headroom} 1020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPB w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l115 lab=pb}
C {lab_pin.sym} 1420 0 0 0 {name=l116 lab=pb}
C {lab_pin.sym} 1460 -30 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l118 lab=vdd}
T {diode kept off the Vbe branch} 1380 45 0 0 0.2 0.2 {}
T {CTAT core} 0 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l119 lab=cy}
C {lab_pin.sym} -20 300 0 0 {name=l120 lab=cx}
C {lab_pin.sym} 20 330 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l122 lab=vss}
T {sets the CTAT Vgs} -60 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=MN2 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l123 lab=cp}
C {lab_pin.sym} 340 300 0 0 {name=l124 lab=cy}
C {lab_pin.sym} 380 330 0 1 {name=l125 lab=cx}
C {lab_pin.sym} 380 300 0 1 {name=l126 lab=vss}
T {weak inversion for headroom} 300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RC w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 1 {name=l127 lab=cx}
C {lab_pin.sym} 720 330 0 1 {name=l128 lab=vss}
T {Vgs over rppd} 660 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=MPC1 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 330 0 1 {name=l129 lab=cy}
C {lab_pin.sym} 1060 300 0 0 {name=l130 lab=cp}
C {lab_pin.sym} 1100 270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1100 300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=MPC2 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l133 lab=cp}
C {lab_pin.sym} 1420 300 0 0 {name=l134 lab=cp}
C {lab_pin.sym} 1460 270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1460 300 0 1 {name=l136 lab=vdd}
T {Summing} 0 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPPS w=30u l=1u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l137 lab=nref}
C {lab_pin.sym} -20 600 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 20 570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l140 lab=vdd}
T {PTAT share of the reference} -60 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 600 0 0 {name=MPCS w=60u l=1u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l141 lab=nref}
C {lab_pin.sym} 340 600 0 0 {name=l142 lab=cp}
C {lab_pin.sym} 380 570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 380 600 0 1 {name=l144 lab=vdd}
T {CTAT share of the reference} 300 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNREF w=2.0u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l145 lab=nref}
C {lab_pin.sym} 700 600 0 0 {name=l146 lab=nref}
C {lab_pin.sym} 740 630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l148 lab=vss}
T {flat NMOS diode} 660 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MNP w=2.0u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l149 lab=pref}
C {lab_pin.sym} 1060 600 0 0 {name=l150 lab=nref}
C {lab_pin.sym} 1100 630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1100 600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MPREF w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l153 lab=pref}
C {lab_pin.sym} 1420 600 0 0 {name=l154 lab=pref}
C {lab_pin.sym} 1460 570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1460 600 0 1 {name=l156 lab=vdd}
T {flat PMOS diode} 1380 645 0 0 0.2 0.2 {}
T {Outputs} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPV1A w=40u l=1u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l157 lab=vb1}
C {lab_pin.sym} -20 900 0 0 {name=l158 lab=pref}
C {lab_pin.sym} 20 870 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l160 lab=vdd}
T {low-power share, 20 of 25 fingers: 2 mA a side keeps the primary gm3 up to the secondary's} -60 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=MPV1B w=10u l=1u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l161 lab=v1s}
C {lab_pin.sym} 340 900 0 0 {name=l162 lab=pref}
C {lab_pin.sym} 380 870 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 380 900 0 1 {name=l164 lab=vdd}
T {high-linearity extra} 300 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=MPV1S w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l165 lab=vb1}
C {lab_pin.sym} 700 900 0 0 {name=l166 lab=hi_n}
C {lab_pin.sym} 740 870 0 1 {name=l167 lab=v1s}
C {lab_pin.sym} 740 900 0 1 {name=l168 lab=vdd}
T {range switch} 660 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 900 0 0 {name=MNV1 w=2u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 870 0 1 {name=l169 lab=vb1}
C {lab_pin.sym} 1060 900 0 0 {name=l170 lab=vb1}
C {lab_pin.sym} 1100 930 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1100 900 0 1 {name=l172 lab=vss}
T {one finger of the primary pair at its current density} 1020 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 900 0 0 {name=MNV1D w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l173 lab=vb1}
C {lab_pin.sym} 1420 900 0 0 {name=l174 lab=on_n}
C {lab_pin.sym} 1460 930 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1460 900 0 1 {name=l176 lab=vss}
T {power-down clamp} 1380 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPV2A w=76u l=1u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l177 lab=vbe2}
C {lab_pin.sym} 1780 900 0 0 {name=l178 lab=pref}
C {lab_pin.sym} 1820 870 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1820 900 0 1 {name=l180 lab=vdd}
T {sink current plus about 55 uA for the diode} 1740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 900 0 0 {name=MPV2B w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l181 lab=v2s}
C {lab_pin.sym} 2140 900 0 0 {name=l182 lab=pref}
C {lab_pin.sym} 2180 870 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2180 900 0 1 {name=l184 lab=vdd}
T {matches MNV2B, so the diode current stays in both ranges} 2100 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 900 0 0 {name=MPV2S w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 930 0 1 {name=l185 lab=vbe2}
C {lab_pin.sym} 2500 900 0 0 {name=l186 lab=hi_n}
C {lab_pin.sym} 2540 870 0 1 {name=l187 lab=v2s}
C {lab_pin.sym} 2540 900 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/npn13G2.sym} 2880 900 0 0 {name=QV2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2900 870 0 1 {name=l189 lab=vbe2}
C {lab_pin.sym} 2860 900 0 0 {name=l190 lab=vbe2}
C {lab_pin.sym} 2900 930 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2900 900 0 1 {name=l192 lab=vss}
T {The secondary gate sits at this Vbe less an I*R drop, pulled toward the MOS diode MNV2M and fed from vdd through RV2V. A replica at a flat current alone cannot hold the null: it leaves the gate about 65 mV too high at slow_hot and as much too low at fast_cold} 2820 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 900 0 0 {name=RV2 w=2e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 870 0 1 {name=l301 lab=vbe2}
C {lab_pin.sym} 3600 930 0 1 {name=l302 lab=vb2}
T {1.57 kohm, the drop is a ratio of rppd and holds over res corners} 3540 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 900 0 0 {name=MNV2 w=128u l=2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 870 0 1 {name=l303 lab=vb2}
C {lab_pin.sym} 3940 900 0 0 {name=l304 lab=n2r}
C {lab_pin.sym} 3980 930 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 3980 900 0 1 {name=l306 lab=vss}
T {8 times MNV2R, about 440 uA at typical: the drop in RV2 plus what RV2V feeds in} 3900 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 900 0 0 {name=MNV2B w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 870 0 1 {name=l307 lab=v2k}
C {lab_pin.sym} 4300 900 0 0 {name=l308 lab=n2r}
C {lab_pin.sym} 4340 930 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 4340 900 0 1 {name=l310 lab=vss}
T {high-linearity extra, about 25 mV lower gate for the larger primary gm3} 4260 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 900 0 0 {name=MNV2S w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 870 0 1 {name=l311 lab=vb2}
C {lab_pin.sym} 4660 900 0 0 {name=l312 lab=hi}
C {lab_pin.sym} 4700 930 0 1 {name=l313 lab=v2k}
C {lab_pin.sym} 4700 900 0 1 {name=l314 lab=vss}
T {range switch} 4620 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 900 0 0 {name=MNV2D w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 870 0 1 {name=l193 lab=vb2}
C {lab_pin.sym} 5020 900 0 0 {name=l194 lab=on_n}
C {lab_pin.sym} 5060 930 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 5060 900 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 900 0 0 {name=MPV2R w=6.4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 930 0 1 {name=l315 lab=n2r}
C {lab_pin.sym} 5380 900 0 0 {name=l316 lab=pref}
C {lab_pin.sym} 5420 870 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 5420 900 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 900 0 0 {name=MNV2R w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 870 0 1 {name=l319 lab=n2r}
C {lab_pin.sym} 5740 900 0 0 {name=l320 lab=n2r}
C {lab_pin.sym} 5780 930 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 5780 900 0 1 {name=l322 lab=vss}
T {Sink diode at low density: the reference diode's 0.8 V gate would leave the sink in triode at 0.3 V. Its threshold mismatch moved the gate by 5 mV rms at 8u/1u, so the sink mirror runs at 2 um length with four times the area} 5700 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6120 900 0 0 {name=MPV2P w=65u l=1u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6140 930 0 1 {name=l323 lab=n2r}
C {lab_pin.sym} 6100 900 0 0 {name=l324 lab=pb2}
C {lab_pin.sym} 6140 870 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 6140 900 0 1 {name=l326 lab=vdd}
T {PTAT share, two thirds of the sink diode current: the gate falls about 100 mV from typical to 105 C, which the hot fast cases with slow passives need} 6060 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6480 900 0 0 {name=RV2M w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6480 870 0 1 {name=l327 lab=vb2}
C {lab_pin.sym} 6480 930 0 1 {name=l328 lab=vrep}
T {1.1 kohm against RV2 takes about half of the gate from the MOS diode} 6420 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6840 900 0 0 {name=MNV2M w=40u l=1u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6860 870 0 1 {name=l329 lab=vrep}
C {lab_pin.sym} 6820 900 0 0 {name=l330 lab=vrep}
C {lab_pin.sym} 6860 930 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 6860 900 0 1 {name=l332 lab=vss}
T {Low-density diode near 0.31 V: its threshold moves the gate with the MOS corner, which the Vbe cannot} 6780 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 900 0 0 {name=MPV2M w=3u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 930 0 1 {name=l333 lab=vrep}
C {lab_pin.sym} 7180 900 0 0 {name=l334 lab=pref}
C {lab_pin.sym} 7220 870 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 7220 900 0 1 {name=l336 lab=vdd}
T {10 uA from the flat reference, the rest of the diode current comes through RV2M} 7140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 900 0 0 {name=MPV2V w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 930 0 1 {name=l337 lab=v2v}
C {lab_pin.sym} 7540 900 0 0 {name=l338 lab=on_n}
C {lab_pin.sym} 7580 870 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 7580 900 0 1 {name=l340 lab=vdd}
T {opens RV2V in power-down} 7500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7920 900 0 0 {name=RV2V w=1e-6 l=15.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7920 870 0 1 {name=l341 lab=v2v}
C {lab_pin.sym} 7920 930 0 1 {name=l342 lab=vb2}
T {4.0 kohm, about 270 uA at typical: the gate follows the supply by 0.17 V a volt, since the primary gm3 grows as a low supply takes its Vds down, so the null holds from 1.43 to 1.58 V} 7860 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 8280 900 0 0 {name=QV2PA1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 8300 870 0 1 {name=lp2001 lab=pa2}
C {lab_pin.sym} 8260 900 0 0 {name=lp2002 lab=pa2}
C {lab_pin.sym} 8300 930 0 1 {name=lp2003 lab=vss}
C {lab_pin.sym} 8300 900 0 1 {name=lp2004 lab=vss}
T {Own PTAT core for the sink's PTAT share. The shared core's 8:1 pair moved the gate by 16 mV rms through its emitter-area mismatch, so each side here is several devices, 4 unit emitters} 8220 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 8640 900 0 0 {name=QV2PA2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 8660 870 0 1 {name=lp2005 lab=pa2}
C {lab_pin.sym} 8620 900 0 0 {name=lp2006 lab=pa2}
C {lab_pin.sym} 8660 930 0 1 {name=lp2007 lab=vss}
C {lab_pin.sym} 8660 900 0 1 {name=lp2008 lab=vss}
C {sg13g2_pr/npn13G2.sym} 9000 900 0 0 {name=QV2PA3 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 9020 870 0 1 {name=lp2009 lab=pa2}
C {lab_pin.sym} 8980 900 0 0 {name=lp2010 lab=pa2}
C {lab_pin.sym} 9020 930 0 1 {name=lp2011 lab=vss}
C {lab_pin.sym} 9020 900 0 1 {name=lp2012 lab=vss}
C {sg13g2_pr/npn13G2.sym} 9360 900 0 0 {name=QV2PA4 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 9380 870 0 1 {name=lp2013 lab=pa2}
C {lab_pin.sym} 9340 900 0 0 {name=lp2014 lab=pa2}
C {lab_pin.sym} 9380 930 0 1 {name=lp2015 lab=vss}
C {lab_pin.sym} 9380 900 0 1 {name=lp2016 lab=vss}
C {sg13g2_pr/npn13G2.sym} 9720 900 0 0 {name=QV2PB1 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 9740 870 0 1 {name=lp2017 lab=pb2}
C {lab_pin.sym} 9700 900 0 0 {name=lp2018 lab=pa2}
C {lab_pin.sym} 9740 930 0 1 {name=lp2019 lab=pe2}
C {lab_pin.sym} 9740 900 0 1 {name=lp2020 lab=vss}
T {12 of Nx=8, 24:1 for a larger delta-Vbe} 9660 945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 10080 900 0 0 {name=QV2PB2 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 10100 870 0 1 {name=lp2021 lab=pb2}
C {lab_pin.sym} 10060 900 0 0 {name=lp2022 lab=pa2}
C {lab_pin.sym} 10100 930 0 1 {name=lp2023 lab=pe2}
C {lab_pin.sym} 10100 900 0 1 {name=lp2024 lab=vss}
C {sg13g2_pr/npn13G2.sym} 10440 900 0 0 {name=QV2PB3 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 10460 870 0 1 {name=lp2025 lab=pb2}
C {lab_pin.sym} 10420 900 0 0 {name=lp2026 lab=pa2}
C {lab_pin.sym} 10460 930 0 1 {name=lp2027 lab=pe2}
C {lab_pin.sym} 10460 900 0 1 {name=lp2028 lab=vss}
C {sg13g2_pr/npn13G2.sym} 10800 900 0 0 {name=QV2PB4 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 10820 870 0 1 {name=lp2029 lab=pb2}
C {lab_pin.sym} 10780 900 0 0 {name=lp2030 lab=pa2}
C {lab_pin.sym} 10820 930 0 1 {name=lp2031 lab=pe2}
C {lab_pin.sym} 10820 900 0 1 {name=lp2032 lab=vss}
C {sg13g2_pr/npn13G2.sym} 11160 900 0 0 {name=QV2PB5 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 11180 870 0 1 {name=lp2033 lab=pb2}
C {lab_pin.sym} 11140 900 0 0 {name=lp2034 lab=pa2}
C {lab_pin.sym} 11180 930 0 1 {name=lp2035 lab=pe2}
C {lab_pin.sym} 11180 900 0 1 {name=lp2036 lab=vss}
C {sg13g2_pr/npn13G2.sym} 11520 900 0 0 {name=QV2PB6 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 11540 870 0 1 {name=lp2037 lab=pb2}
C {lab_pin.sym} 11500 900 0 0 {name=lp2038 lab=pa2}
C {lab_pin.sym} 11540 930 0 1 {name=lp2039 lab=pe2}
C {lab_pin.sym} 11540 900 0 1 {name=lp2040 lab=vss}
C {sg13g2_pr/npn13G2.sym} 11880 900 0 0 {name=QV2PB7 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 11900 870 0 1 {name=lp2041 lab=pb2}
C {lab_pin.sym} 11860 900 0 0 {name=lp2042 lab=pa2}
C {lab_pin.sym} 11900 930 0 1 {name=lp2043 lab=pe2}
C {lab_pin.sym} 11900 900 0 1 {name=lp2044 lab=vss}
C {sg13g2_pr/npn13G2.sym} 12240 900 0 0 {name=QV2PB8 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 12260 870 0 1 {name=lp2045 lab=pb2}
C {lab_pin.sym} 12220 900 0 0 {name=lp2046 lab=pa2}
C {lab_pin.sym} 12260 930 0 1 {name=lp2047 lab=pe2}
C {lab_pin.sym} 12260 900 0 1 {name=lp2048 lab=vss}
C {sg13g2_pr/npn13G2.sym} 12600 900 0 0 {name=QV2PB9 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 12620 870 0 1 {name=lp2049 lab=pb2}
C {lab_pin.sym} 12580 900 0 0 {name=lp2050 lab=pa2}
C {lab_pin.sym} 12620 930 0 1 {name=lp2051 lab=pe2}
C {lab_pin.sym} 12620 900 0 1 {name=lp2052 lab=vss}
C {sg13g2_pr/npn13G2.sym} 12960 900 0 0 {name=QV2PB10 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 12980 870 0 1 {name=lp2053 lab=pb2}
C {lab_pin.sym} 12940 900 0 0 {name=lp2054 lab=pa2}
C {lab_pin.sym} 12980 930 0 1 {name=lp2055 lab=pe2}
C {lab_pin.sym} 12980 900 0 1 {name=lp2056 lab=vss}
C {sg13g2_pr/npn13G2.sym} 13320 900 0 0 {name=QV2PB11 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 13340 870 0 1 {name=lp2057 lab=pb2}
C {lab_pin.sym} 13300 900 0 0 {name=lp2058 lab=pa2}
C {lab_pin.sym} 13340 930 0 1 {name=lp2059 lab=pe2}
C {lab_pin.sym} 13340 900 0 1 {name=lp2060 lab=vss}
C {sg13g2_pr/npn13G2.sym} 13680 900 0 0 {name=QV2PB12 Nx=8 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 13700 870 0 1 {name=lp2061 lab=pb2}
C {lab_pin.sym} 13660 900 0 0 {name=lp2062 lab=pa2}
C {lab_pin.sym} 13700 930 0 1 {name=lp2063 lab=pe2}
C {lab_pin.sym} 13700 900 0 1 {name=lp2064 lab=vss}
C {sg13g2_pr/rppd.sym} 14040 900 0 0 {name=RV2P w=1e-6 l=31.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 14040 870 0 1 {name=lp2065 lab=pe2}
C {lab_pin.sym} 14040 930 0 1 {name=lp2066 lab=vss}
T {sets the core near the shared core's current, about 11 uA} 13980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14400 900 0 0 {name=MPV2PA w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14420 870 0 1 {name=lp2067 lab=vdd}
C {lab_pin.sym} 14380 900 0 0 {name=lp2068 lab=pb2}
C {lab_pin.sym} 14420 930 0 1 {name=lp2069 lab=pa2}
C {lab_pin.sym} 14420 900 0 1 {name=lp2070 lab=vdd}
T {as MPA} 14340 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 14760 900 0 0 {name=MPV2PB w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 14780 870 0 1 {name=lp2071 lab=vdd}
C {lab_pin.sym} 14740 900 0 0 {name=lp2072 lab=pb2}
C {lab_pin.sym} 14780 930 0 1 {name=lp2073 lab=pb2}
C {lab_pin.sym} 14780 900 0 1 {name=lp2074 lab=vdd}
T {diode for MPV2P, as MPB} 14700 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 15120 900 0 0 {name=MPV2SU w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 15140 870 0 1 {name=lp2075 lab=vdd}
C {lab_pin.sym} 15100 900 0 0 {name=lp2076 lab=on_n}
C {lab_pin.sym} 15140 930 0 1 {name=lp2077 lab=sd2}
C {lab_pin.sym} 15140 900 0 1 {name=lp2078 lab=vdd}
T {detector load, as MPSU} 15060 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15480 900 0 0 {name=MNV2SD w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 15500 870 0 1 {name=lp2079 lab=sd2}
C {lab_pin.sym} 15460 900 0 0 {name=lp2080 lab=pa2}
C {lab_pin.sym} 15500 930 0 1 {name=lp2081 lab=vss}
C {lab_pin.sym} 15500 900 0 1 {name=lp2082 lab=vss}
T {pulls the kick off once the core runs} 15420 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15840 900 0 0 {name=MNV2SDOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 15860 870 0 1 {name=lp2083 lab=sd2}
C {lab_pin.sym} 15820 900 0 0 {name=lp2084 lab=on_n}
C {lab_pin.sym} 15860 930 0 1 {name=lp2085 lab=vss}
C {lab_pin.sym} 15860 900 0 1 {name=lp2086 lab=vss}
T {power-down clamp} 15780 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 16200 900 0 0 {name=MNV2K w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16220 870 0 1 {name=lp2087 lab=pb2}
C {lab_pin.sym} 16180 900 0 0 {name=lp2088 lab=sd2}
C {lab_pin.sym} 16220 930 0 1 {name=lp2089 lab=vss}
C {lab_pin.sym} 16220 900 0 1 {name=lp2090 lab=vss}
T {start-up kick, as MNS1} 16140 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 16560 900 0 0 {name=MPV2OFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 16580 870 0 1 {name=lp2091 lab=vdd}
C {lab_pin.sym} 16540 900 0 0 {name=lp2092 lab=on}
C {lab_pin.sym} 16580 930 0 1 {name=lp2093 lab=pb2}
C {lab_pin.sym} 16580 900 0 1 {name=lp2094 lab=vdd}
T {power-down clamp} 16500 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 16920 900 0 0 {name=MNV2OFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 16940 870 0 1 {name=lp2095 lab=pa2}
C {lab_pin.sym} 16900 900 0 0 {name=lp2096 lab=on_n}
C {lab_pin.sym} 16940 930 0 1 {name=lp2097 lab=vss}
C {lab_pin.sym} 16940 900 0 1 {name=lp2098 lab=vss}
T {power-down clamp} 16860 945 0 0 0.2 0.2 {}
T {Sinks} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPIA w=38u l=1u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l197 lab=ibf}
C {lab_pin.sym} -20 1200 0 0 {name=l198 lab=pref}
C {lab_pin.sym} 20 1170 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l200 lab=vdd}
T {19 of 67 fingers, 127 uA in low-power and 440 uA in all. The follower sinks take 12 times this, and the 0.4 mA more a side in high-linearity raised OP1dB 0.2 dB at slow_hot within the supply budget} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1200 0 0 {name=MPIB w=96u l=1u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l201 lab=ibs}
C {lab_pin.sym} 340 1200 0 0 {name=l202 lab=pref}
C {lab_pin.sym} 380 1170 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPIS w=16u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l205 lab=ibf}
C {lab_pin.sym} 700 1200 0 0 {name=l206 lab=hi_n}
C {lab_pin.sym} 740 1170 0 1 {name=l207 lab=ibs}
C {lab_pin.sym} 740 1200 0 1 {name=l208 lab=vdd}
T {range switch, small drop at 313 uA} 660 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1200 0 0 {name=MNID w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l209 lab=ibf}
C {lab_pin.sym} 1060 1200 0 0 {name=l210 lab=on_n}
C {lab_pin.sym} 1100 1230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1100 1200 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1200 0 0 {name=MNL w=3.75u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l213 lab=lob}
C {lab_pin.sym} 1420 1200 0 0 {name=l214 lab=lob_diode}
C {lab_pin.sym} 1460 1230 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1460 1200 0 1 {name=l216 lab=vss}
T {LO-bias sink, 3.1 times MNLSD, about 70 uA at typical} 1380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPLP w=90u l=1u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=llob1 lab=lob_diode}
C {lab_pin.sym} 1780 1200 0 0 {name=llob2 lab=pb}
C {lab_pin.sym} 1820 1170 0 1 {name=llob3 lab=vdd}
C {lab_pin.sym} 1820 1200 0 1 {name=llob4 lab=vdd}
T {PTAT share of the LO-bias sink, 18 of MPA's 5 um fingers} 1740 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=MNLF w=1.2u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 1 {name=llob5 lab=lob_diode}
C {lab_pin.sym} 2140 1200 0 0 {name=llob6 lab=nref}
C {lab_pin.sym} 2180 1230 0 1 {name=llob7 lab=vss}
C {lab_pin.sym} 2180 1200 0 1 {name=llob8 lab=vss}
T {0.6 of MNREF, a flat current taken out of the PTAT share, so that delta falls cold: 28 mV at fast_cold and 22 mV at slow_cold against 101 mV at slow_hot. A larger share took slow_cold's diode current to a few uA} 2100 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=MNLSD w=1.2u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 1 {name=llob9 lab=lob_diode}
C {lab_pin.sym} 2500 1200 0 0 {name=llob10 lab=lob_diode}
C {lab_pin.sym} 2540 1230 0 1 {name=llob11 lab=vss}
C {lab_pin.sym} 2540 1200 0 1 {name=llob12 lab=vss}
T {sink diode for the difference, L of MNREF} 2460 1245 0 0 0.2 0.2 {}
T {Power-down and start-up} 0 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPOFF1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l217 lab=pb}
C {lab_pin.sym} -20 1500 0 0 {name=l218 lab=on}
C {lab_pin.sym} 20 1470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l220 lab=vdd}
T {minimum-size clamps stop every loop in power-down} -60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1500 0 0 {name=MNOFF1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l221 lab=pa}
C {lab_pin.sym} 340 1500 0 0 {name=l222 lab=on_n}
C {lab_pin.sym} 380 1530 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 380 1500 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MPOFF2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l225 lab=cp}
C {lab_pin.sym} 700 1500 0 0 {name=l226 lab=on}
C {lab_pin.sym} 740 1470 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 740 1500 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1500 0 0 {name=MNOFF2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 1 {name=l229 lab=cy}
C {lab_pin.sym} 1060 1500 0 0 {name=l230 lab=on_n}
C {lab_pin.sym} 1100 1530 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1100 1500 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=MNOFF3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l233 lab=nref}
C {lab_pin.sym} 1420 1500 0 0 {name=l234 lab=on_n}
C {lab_pin.sym} 1460 1530 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1460 1500 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MPOFF3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l237 lab=pref}
C {lab_pin.sym} 1780 1500 0 0 {name=l238 lab=on}
C {lab_pin.sym} 1820 1470 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 1820 1500 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1500 0 0 {name=MPSU w=0.15u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1530 0 1 {name=l241 lab=sd}
C {lab_pin.sym} 2140 1500 0 0 {name=l242 lab=on_n}
C {lab_pin.sym} 2180 1470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 2180 1500 0 1 {name=l244 lab=vdd}
T {detector load, a few uA, loses to MNSD1-2 once running} 2100 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1500 0 0 {name=MNSD1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1470 0 1 {name=l245 lab=sd}
C {lab_pin.sym} 2500 1500 0 0 {name=l246 lab=pa}
C {lab_pin.sym} 2540 1530 0 1 {name=l247 lab=sdm}
C {lab_pin.sym} 2540 1500 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1500 0 0 {name=MNSD2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1470 0 1 {name=l249 lab=sdm}
C {lab_pin.sym} 2860 1500 0 0 {name=l250 lab=cx}
C {lab_pin.sym} 2900 1530 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2900 1500 0 1 {name=l252 lab=vss}
T {same as MN1} 2820 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 1500 0 0 {name=MNSDOFF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 1470 0 1 {name=l253 lab=sd}
C {lab_pin.sym} 3220 1500 0 0 {name=l254 lab=on_n}
C {lab_pin.sym} 3260 1530 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 3260 1500 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=MNS1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1470 0 1 {name=l257 lab=pb}
C {lab_pin.sym} 3580 1500 0 0 {name=l258 lab=sd}
C {lab_pin.sym} 3620 1530 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l260 lab=vss}
T {kick sized to pull the wide mirror gates in a few ns} 3540 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 1500 0 0 {name=MNS2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1470 0 1 {name=l261 lab=cp}
C {lab_pin.sym} 3940 1500 0 0 {name=l262 lab=sd}
C {lab_pin.sym} 3980 1530 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3980 1500 0 1 {name=l264 lab=vss}
T {Pull-downs} 0 1680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNEN1 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l265 lab=en}
C {lab_pin.sym} -20 1800 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l267 lab=en1}
C {lab_pin.sym} 20 1800 0 1 {name=l268 lab=vss}
T {three 12 um devices in series hold the pull-down near 1 uA at fast_hot} -60 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1800 0 0 {name=MNEN2 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l269 lab=en1}
C {lab_pin.sym} 340 1800 0 0 {name=l270 lab=vdd}
C {lab_pin.sym} 380 1830 0 1 {name=l271 lab=en2}
C {lab_pin.sym} 380 1800 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=MNEN3 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l273 lab=en2}
C {lab_pin.sym} 700 1800 0 0 {name=l274 lab=vdd}
C {lab_pin.sym} 740 1830 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 740 1800 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1800 0 0 {name=MNHL1 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l277 lab=hl}
C {lab_pin.sym} 1060 1800 0 0 {name=l278 lab=vdd}
C {lab_pin.sym} 1100 1830 0 1 {name=l279 lab=hl1}
C {lab_pin.sym} 1100 1800 0 1 {name=l280 lab=vss}
T {same as on en} 1020 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1800 0 0 {name=MNHL2 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l281 lab=hl1}
C {lab_pin.sym} 1420 1800 0 0 {name=l282 lab=vdd}
C {lab_pin.sym} 1460 1830 0 1 {name=l283 lab=hl2}
C {lab_pin.sym} 1460 1800 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNHL3 w=0.15u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l285 lab=hl2}
C {lab_pin.sym} 1780 1800 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 1820 1830 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l288 lab=vss}
