v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN0 1/16 um, the bias diode, long so that the sinks add little noise} -120 380 0 0 0.25 0.25 {}
T {MT 0.5/16 um: a tail at half the bias current keeps the loop slow} -120 400 0 0 0.25 0.25 {}
T {input pair 40/8 um, 320 um2 in weak inversion for low offset,} -360 -100 0 0 0.25 0.25 {}
T {in 8 fingers of 5 um, since the kit's model gives} -360 -80 0 0 0.25 0.25 {}
T {a single wide finger far less current} -360 -60 0 0 0.25 0.25 {}
T {load mirror M3 M4 4/8 um} 160 -360 0 0 0.25 0.25 {}
T {second stage M6 64/8 um in 16 fingers, sixteen loads wide,} 980 -400 0 0 0.25 0.25 {}
T {drives the mirror gates' 10 pF at eight times the tail current} 980 -380 0 0 0.25 0.25 {}
T {sinks M7A to M7D 1/16 um, four copies of the bias diode} 1040 520 0 0 0.25 0.25 {}
T {CC 15 pF, RZ 31 kohm: zero near 340 kHz,} 800 80 0 0 0.25 0.25 {}
T {66 degrees and 25 dB of gain margin or more at every corner} 800 100 0 0 0.25 0.25 {}
T {RS 200 kohm, CS 7 pF: the sinks' bias is filtered above 80 kHz, because the bias leg} 1040 540 0 0 0.25 0.25 {}
T {follows vg and fed it back to the sinks as a local positive loop (3 dB of gain margin)} 1040 560 0 0 0.25 0.25 {}
T {CD 3 pF lifts nsink with a supply step, so the sinks conduct as soon as the core starts} 1040 580 0 0 0.25 0.25 {}
T {cascode bias: the narrow PMOS diode M9 2.5/10 um sets vcp} 1540 -400 0 0 0.25 0.25 {}
T {so that the mirror keeps 60 mV above saturation at 125 C and 1.08 V} 1540 -380 0 0 0.25 0.25 {}
C {iopin.sym} 100 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 260 0 1 {name=p2 lab=vss}
C {ipin.sym} 540 0 0 1 {name=p3 lab=inp}
C {ipin.sym} 100 0 0 0 {name=p4 lab=inn}
C {opin.sym} 1540 120 0 0 {name=p5 lab=out}
C {ipin.sym} -40 140 0 0 {name=p6 lab=nbias}
C {opin.sym} 1760 0 0 0 {name=p7 lab=vcp}
C {iopin.sym} 640 100 0 0 {name=p8 lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 1 {name=MN0 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MT l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 260 0 0 {name=l0 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=8u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 1 {name=M2 l=8u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 80 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 50 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 1 {name=M3 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l4 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M6 l=8u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M7A l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 260 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 200 0 0 {name=M7B l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 260 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=M7C l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 260 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 200 0 0 {name=M7D l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 -100 0 1 {name=CC w=100u l=100u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=RZ w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -50 0 0 {name=l9 sig_type=std_logic lab=cz}
C {sg13g2_pr/rppd.sym} 1000 380 0 0 {name=RS w=0.5u l=385u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1500 470 0 0 {name=CS w=68u l=68u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 500 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 410 0 0 {name=CD w=45u l=45u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1560 380 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 320 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1000 440 0 0 {name=l13 sig_type=std_logic lab=nsink}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=M8 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=M9 l=10u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 260 0 0 {name=l10 sig_type=std_logic lab=vss}
N 80 230 80 260 {lab=vss}
N 80 200 70 200 {lab=vss}
N 70 200 70 260 {lab=vss}
N 70 260 80 260 {lab=vss}
N 0 260 70 260 {lab=vss}
N 320 230 320 260 {lab=vss}
N 320 200 330 200 {lab=vss}
N 330 200 330 260 {lab=vss}
N 330 260 320 260 {lab=vss}
N 80 170 80 140 {lab=nbias}
N 80 140 200 140 {lab=nbias}
N 200 140 200 200 {lab=nbias}
N -40 140 80 140 {lab=nbias}
N 120 200 200 200 {lab=nbias}
N 200 200 240 200 {lab=nbias}
N 240 200 280 200 {lab=nbias}
N 240 200 240 320 {lab=nbias}
N 220 30 220 80 {lab=tail}
N 220 80 320 80 {lab=tail}
N 320 80 420 80 {lab=tail}
N 420 80 420 30 {lab=tail}
N 320 80 320 170 {lab=tail}
N 220 0 280 0 {lab=vss}
N 280 0 280 50 {lab=vss}
N 420 0 360 0 {lab=vss}
N 360 0 360 50 {lab=vss}
N 100 0 180 0 {lab=inn}
N 460 0 540 0 {lab=inp}
N 220 -230 220 -280 {lab=vdd}
N 220 -200 210 -200 {lab=vdd}
N 210 -200 210 -280 {lab=vdd}
N 420 -230 420 -280 {lab=vdd}
N 420 -200 430 -200 {lab=vdd}
N 430 -200 430 -280 {lab=vdd}
N 260 -200 320 -200 {lab=d1}
N 320 -200 380 -200 {lab=d1}
N 320 -200 320 -120 {lab=d1}
N 320 -120 220 -120 {lab=d1}
N 220 -170 220 -120 {lab=d1}
N 220 -120 220 -30 {lab=d1}
N 420 -170 420 -100 {lab=o1}
N 420 -100 420 -30 {lab=o1}
N 1120 -230 1120 -280 {lab=vdd}
N 1120 -200 1130 -200 {lab=vdd}
N 1130 -200 1130 -280 {lab=vdd}
N 420 -100 640 -100 {lab=o1}
N 640 -200 640 -160 {lab=o1}
N 640 -160 640 -100 {lab=o1}
N 640 -100 640 100 {lab=o1}
N 640 -200 1080 -200 {lab=o1}
N 1120 230 1120 260 {lab=vss}
N 1120 200 1130 200 {lab=vss}
N 1130 200 1130 260 {lab=vss}
N 1130 260 1120 260 {lab=vss}
N 1080 200 1080 440 {lab=nsink}
N 1240 230 1240 260 {lab=vss}
N 1240 200 1250 200 {lab=vss}
N 1250 200 1250 260 {lab=vss}
N 1250 260 1240 260 {lab=vss}
N 1200 200 1200 440 {lab=nsink}
N 1360 230 1360 260 {lab=vss}
N 1360 200 1370 200 {lab=vss}
N 1370 200 1370 260 {lab=vss}
N 1370 260 1360 260 {lab=vss}
N 1320 200 1320 440 {lab=nsink}
N 1480 230 1480 260 {lab=vss}
N 1480 200 1490 200 {lab=vss}
N 1490 200 1490 260 {lab=vss}
N 1490 260 1480 260 {lab=vss}
N 1440 200 1440 440 {lab=nsink}
N 1120 -170 1120 60 {lab=out}
N 1120 60 1120 120 {lab=out}
N 1120 120 1120 170 {lab=out}
N 1120 120 1240 120 {lab=out}
N 1240 120 1360 120 {lab=out}
N 1360 120 1480 120 {lab=out}
N 1480 120 1540 120 {lab=out}
N 1240 120 1240 170 {lab=out}
N 1360 120 1360 170 {lab=out}
N 1480 120 1480 170 {lab=out}
N 640 -160 760 -160 {lab=o1}
N 760 -160 760 -130 {lab=o1}
N 760 -70 760 -50 {lab=cz}
N 760 -50 760 -30 {lab=cz}
N 760 30 760 60 {lab=out}
N 760 60 1120 60 {lab=out}
N 1680 -230 1680 -280 {lab=vdd}
N 1680 -200 1690 -200 {lab=vdd}
N 1690 -200 1690 -280 {lab=vdd}
N 1680 230 1680 260 {lab=vss}
N 1680 200 1690 200 {lab=vss}
N 1690 200 1690 260 {lab=vss}
N 1690 260 1680 260 {lab=vss}
N 1640 -200 1620 -200 {lab=vcp}
N 1620 -200 1620 -120 {lab=vcp}
N 1620 -120 1680 -120 {lab=vcp}
N 1680 -170 1680 -120 {lab=vcp}
N 1680 -120 1680 0 {lab=vcp}
N 1680 0 1680 170 {lab=vcp}
N 1680 0 1760 0 {lab=vcp}
N 1640 200 1640 320 {lab=nbias}
N 100 -280 210 -280 {lab=vdd}
N 210 -280 220 -280 {lab=vdd}
N 220 -280 420 -280 {lab=vdd}
N 420 -280 430 -280 {lab=vdd}
N 430 -280 1120 -280 {lab=vdd}
N 1120 -280 1130 -280 {lab=vdd}
N 1130 -280 1680 -280 {lab=vdd}
N 1680 -280 1690 -280 {lab=vdd}
N 240 320 1000 320 {lab=nbias}
N 1000 320 1000 350 {lab=nbias}
N 1000 410 1000 440 {lab=nsink}
N 1000 440 1080 440 {lab=nsink}
N 1080 440 1200 440 {lab=nsink}
N 1200 440 1320 440 {lab=nsink}
N 1320 440 1440 440 {lab=nsink}
N 1440 440 1500 440 {lab=nsink}
N 1500 440 1560 440 {lab=nsink}
