v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drivers} 0 -340 0 0 0.3 0.3 {}
T {one size for every bit, set by the 16-unit plate: about 30 kohm at slow_cold
against 0.16 pF settles 500 ns steps to far below 0.01 LSB} 0 -30 0 0 0.2 0.2 {}
T {pull-down stacked at minimum length: this kit leaks less at 0.13 um than at 0.5 um,
and the stack cuts the off current that flows from the bus while tracking at 125 C} 0 10 0 0 0.2 0.2 {}
T {input switch} 360 -340 0 0 0.3 0.3 {}
T {0.3u/0.13u: tens of kohm against at most 0.32 pF, small beside R2} 360 -30 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=bus}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=plate}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=smp}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=smp_b}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=up_b}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -270 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -240 0 0 {name=l1 lab=plate}
C {lab_pin.sym} 40 -270 0 0 {name=l2 lab=up_b}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 80 -270 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -170 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l5 lab=plate}
C {lab_pin.sym} 40 -170 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 80 -140 0 0 {name=l7 lab=stack}
C {lab_pin.sym} 80 -170 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -90 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -120 0 0 {name=l9 lab=stack}
C {lab_pin.sym} 40 -90 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 80 -60 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 80 -90 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -250 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -280 0 0 {name=l13 lab=plate}
C {lab_pin.sym} 400 -250 0 0 {name=l14 lab=smp}
C {lab_pin.sym} 440 -220 0 0 {name=l15 lab=bus}
C {lab_pin.sym} 440 -250 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -130 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -100 0 0 {name=l17 lab=plate}
C {lab_pin.sym} 400 -130 0 0 {name=l18 lab=smp_b}
C {lab_pin.sym} 440 -160 0 0 {name=l19 lab=bus}
C {lab_pin.sym} 440 -130 0 0 {name=l20 lab=vdd}
