v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input transmission gate} 0 -340 0 0 0.3 0.3 {}
T {2u/0.13u: a few kohm, small beside R2 of 110 kohm} 0 -60 0 0 0.2 0.2 {}
T {top-plate and reference resets} 360 -340 0 0 0.3 0.3 {}
T {0.15u/2u, all three alike: 0.2 Mohm at slow_cold settles 0.65 pF in 2 us,
and the long channel holds leakage down where the top plate sits above vdd} 360 -60 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=vin}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=bus}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=top_msb}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=top_lsb}
C {iopin.sym} -200 -90 0 0 {name=p8 lab=top_ref}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=rst_b}
C {ipin.sym} -200 -30 0 0 {name=p10 lab=smp}
C {ipin.sym} -200 0 0 0 {name=p11 lab=smp_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -250 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -280 0 0 {name=l1 lab=bus}
C {lab_pin.sym} 40 -250 0 0 {name=l2 lab=smp}
C {lab_pin.sym} 80 -220 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 80 -250 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -130 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l5 lab=bus}
C {lab_pin.sym} 40 -130 0 0 {name=l6 lab=smp_b}
C {lab_pin.sym} 80 -160 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 80 -130 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l9 lab=top_msb}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=rst_b}
C {lab_pin.sym} 420 -230 0 0 {name=l11 lab=vref}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -170 0 0 {name=l13 lab=top_ref}
C {lab_pin.sym} 520 -200 0 0 {name=l14 lab=rst_b}
C {lab_pin.sym} 560 -230 0 0 {name=l15 lab=vref}
C {lab_pin.sym} 560 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -200 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -170 0 0 {name=l17 lab=top_lsb}
C {lab_pin.sym} 660 -200 0 0 {name=l18 lab=rst_b}
C {lab_pin.sym} 700 -230 0 0 {name=l19 lab=vref}
C {lab_pin.sym} 700 -200 0 0 {name=l20 lab=vdd}
