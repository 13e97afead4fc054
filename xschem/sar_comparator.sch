v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strongarm latch} 0 -640 0 0 0.3 0.3 {}
T {input pair 10u/4u, 40 um2 each, for offset: its threshold mismatch gives 0.87 mV sigma (1.23 mV at 20 um2)
both gates float on equal capacitance, about 78 fF each at reset} 0 -100 0 0 0.2 0.2 {}
T {tail 0.15u/20u, on while active is high (always, in sar_adc): about 1 uA, so the pair's channels
are formed before the top plates float and the evaluation never kicks the floating inputs quickly;
at 40u its 0.5 uA left no decision within 450 ns at ff, 125 C and 1.08 V} 0 -65 0 0 0.2 0.2 {}
T {cascodes at vdd hold the pair's drains still until the latch has decided
4u wide, because their threshold mismatch reaches the input at 0.035 of its value at 1u and about 0.01 at 4u} 760 -200 0 0 0.2 0.2 {}
T {latch nmos 2u/2u: the pair's gain before the latch is only about 7, so at 1u/0.26u their mismatch gave 1.8 mV sigma,
the largest term, and 0.37 mV at 2u/2u. A larger area slows the decision, 140 ns at 4u/2u.
latch pmos 1u/0.5u for about 0.1 mV} 0 -30 0 0 0.2 0.2 {}
T {sr latch holds cmp through precharge} 760 -640 0 0 0.3 0.3 {}
T {latch outputs buffered by equal inverters, so the nor latch's state never loads them unequally} 760 -80 0 0 0.2 0.2 {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=top}
C {ipin.sym} -200 -510 0 0 {name=p4 lab=ref}
C {ipin.sym} -200 -480 0 0 {name=p5 lab=clk}
C {ipin.sym} -200 -450 0 0 {name=p7 lab=active}
C {opin.sym} -200 -420 0 0 {name=p6 lab=cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 280 -140 0 0 {name=l2 lab=active}
C {lab_pin.sym} 320 -110 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 -140 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -240 0 0 {name=M2 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -270 0 0 {name=l5 lab=dt}
C {lab_pin.sym} 140 -240 0 0 {name=l6 lab=top}
C {lab_pin.sym} 180 -210 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 180 -240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -240 0 0 {name=M3 l=4u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -270 0 0 {name=l9 lab=dr}
C {lab_pin.sym} 420 -240 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 460 -210 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 460 -240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -340 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -370 0 0 {name=l13 lab=outt}
C {lab_pin.sym} 140 -340 0 0 {name=l14 lab=outr}
C {lab_pin.sym} 180 -310 0 0 {name=l15 lab=xt}
C {lab_pin.sym} 180 -340 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -340 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -370 0 0 {name=l17 lab=outr}
C {lab_pin.sym} 420 -340 0 0 {name=l18 lab=outt}
C {lab_pin.sym} 460 -310 0 0 {name=l19 lab=xr}
C {lab_pin.sym} 460 -340 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -460 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -430 0 0 {name=l21 lab=outt}
C {lab_pin.sym} 140 -460 0 0 {name=l22 lab=outr}
C {lab_pin.sym} 180 -490 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 180 -460 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -460 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -430 0 0 {name=l25 lab=outr}
C {lab_pin.sym} 420 -460 0 0 {name=l26 lab=outt}
C {lab_pin.sym} 460 -490 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 460 -460 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -560 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -530 0 0 {name=l29 lab=outt}
C {lab_pin.sym} 20 -560 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 60 -590 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 60 -560 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -560 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -530 0 0 {name=l33 lab=outr}
C {lab_pin.sym} 540 -560 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 580 -590 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 -560 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -560 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -530 0 0 {name=l37 lab=xt}
C {lab_pin.sym} 140 -560 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 180 -590 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 180 -560 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -560 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -530 0 0 {name=l41 lab=xr}
C {lab_pin.sym} 420 -560 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 460 -590 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 460 -560 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -460 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 0 {name=l77 lab=cmp}
C {lab_pin.sym} 1300 -460 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 1340 -490 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1340 -460 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -360 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -390 0 0 {name=l81 lab=cmp}
C {lab_pin.sym} 1300 -360 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1340 -330 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1340 -360 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=l85 lab=xt}
C {lab_pin.sym} 580 -240 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 620 -210 0 0 {name=l87 lab=dt}
C {lab_pin.sym} 620 -240 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -270 0 0 {name=l89 lab=xr}
C {lab_pin.sym} 660 -240 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 700 -210 0 0 {name=l91 lab=dr}
C {lab_pin.sym} 700 -240 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l45 lab=nor_q}
C {lab_pin.sym} 780 -560 0 0 {name=l46 lab=r}
C {lab_pin.sym} 820 -590 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -560 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -460 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l49 lab=q}
C {lab_pin.sym} 780 -460 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 820 -490 0 0 {name=l51 lab=nor_q}
C {lab_pin.sym} 820 -460 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l53 lab=q}
C {lab_pin.sym} 780 -340 0 0 {name=l54 lab=r}
C {lab_pin.sym} 820 -310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 -340 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -340 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l57 lab=q}
C {lab_pin.sym} 880 -340 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 920 -310 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 920 -340 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -560 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 0 {name=l61 lab=nor_qb}
C {lab_pin.sym} 1040 -560 0 0 {name=l62 lab=s}
C {lab_pin.sym} 1080 -590 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1080 -560 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -460 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -430 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1040 -460 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1080 -490 0 0 {name=l67 lab=nor_qb}
C {lab_pin.sym} 1080 -460 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -340 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -370 0 0 {name=l69 lab=qb}
C {lab_pin.sym} 1040 -340 0 0 {name=l70 lab=s}
C {lab_pin.sym} 1080 -310 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1080 -340 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -340 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -370 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 1140 -340 0 0 {name=l74 lab=q}
C {lab_pin.sym} 1180 -310 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1180 -340 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -760 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -730 0 0 {name=l93 lab=s}
C {lab_pin.sym} 620 -760 0 0 {name=l94 lab=outr}
C {lab_pin.sym} 660 -790 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 660 -760 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -660 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -690 0 0 {name=l97 lab=s}
C {lab_pin.sym} 620 -660 0 0 {name=l98 lab=outr}
C {lab_pin.sym} 660 -630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 660 -660 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -760 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -730 0 0 {name=l101 lab=r}
C {lab_pin.sym} 740 -760 0 0 {name=l102 lab=outt}
C {lab_pin.sym} 780 -790 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 780 -760 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -660 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -690 0 0 {name=l105 lab=r}
C {lab_pin.sym} 740 -660 0 0 {name=l106 lab=outt}
C {lab_pin.sym} 780 -630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 780 -660 0 0 {name=l108 lab=vss}
