v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -60 -100 0 0 {name=p3 lab=vg}
C {ipin.sym} -160 400 0 0 {name=p4 lab=vcp}
C {iopin.sym} 1300 380 0 0 {name=p5 lab=o1}
C {opin.sym} 1300 500 0 0 {name=p6 lab=ready}
T {A copy of a branch current, taken through vg and vcp like every mirror leg, is compared with a reference of its own,} -420 -400 0 0 0.25 0.25 {}
T {so the start-up sees the core itself and not the op-amp bias. While kick is high it pulls vg and vcp with limited currents} -420 -380 0 0 0.25 0.25 {}
T {and holds the op-amp second stage off through o1, so the loop leaves start-up from the side of too much current.} -420 -360 0 0 0.25 0.25 {}
T {branch copy: 2/25 um in four pieces and a 2/2.5 um cascode on vcp,} -420 -300 0 0 0.25 0.25 {}
T {W/L of a mirror leg (four 20/5 um units) over 200, 15 nA at 27 C} -420 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS0 l=6.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l0 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MS1 l=6.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MS2 l=6.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MS3 l=6.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 300 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 -30 20 -60 {}
C {lab_pin.sym} 20 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 30 20 70 {}
N 20 130 20 170 {}
N 20 230 20 270 {}
N 20 330 20 370 {}
N -60 -100 -60 0 {lab=vg}
N -60 0 -20 0 {lab=vg}
N -60 0 -60 100 {lab=vg}
N -60 100 -20 100 {lab=vg}
N -60 100 -60 200 {lab=vg}
N -60 200 -20 200 {lab=vg}
N -60 200 -60 300 {lab=vg}
N -60 300 -20 300 {lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSC l=2.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 400 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -160 400 -20 400 {lab=vcp}
N 20 430 20 500 {lab=sense}
N 20 500 220 500 {lab=sense}
N 220 500 420 500 {lab=sense}
N 420 500 700 500 {lab=sense}
N 700 500 740 500 {lab=sense}
T {sinks: 1/8 of the reference each, two 0.5/20 um in series for low leakage when hot} 100 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MK1A l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 600 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MK1B l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 700 0 0 {name=l7 sig_type=std_logic lab=vss}
N 220 500 220 570 {lab=sense}
N 220 630 220 670 {}
N 220 730 220 760 {}
C {lab_pin.sym} 220 760 0 0 {name=l8 sig_type=std_logic lab=vss}
T {MW adds the second sink while kick is high,} 300 1180 0 0 0.25 0.25 {}
T {so release needs twice the copy current of a restart} 300 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MW l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MK2A l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 700 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MK2B l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 0 {name=l11 sig_type=std_logic lab=vss}
N 420 500 420 570 {lab=sense}
N 420 630 420 670 {}
N 420 730 420 770 {}
N 420 830 420 860 {}
C {lab_pin.sym} 420 860 0 0 {name=l12 sig_type=std_logic lab=vss}
N 140 600 180 600 {lab=ref}
N 140 700 180 700 {lab=ref}
N 140 600 140 700 {lab=ref}
N 140 700 140 900 {lab=ref}
N 140 900 140 940 {lab=ref}
N 140 900 340 900 {lab=ref}
N 340 900 340 800 {lab=ref}
N 340 800 340 700 {lab=ref}
N 340 800 380 800 {lab=ref}
N 340 700 380 700 {lab=ref}
T {MR 2/20 um, a diode for the reference} -200 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MR l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1000 0 0 {name=l13 sig_type=std_logic lab=vss}
N 20 970 20 940 {lab=ref}
N -20 1000 -60 1000 {lab=ref}
N -60 1000 -60 940 {lab=ref}
N -60 940 20 940 {lab=ref}
N 20 940 100 940 {lab=ref}
N 100 940 140 940 {lab=ref}
N 20 1030 20 1060 {}
C {lab_pin.sym} 20 1060 0 0 {name=l14 sig_type=std_logic lab=vss}
T {reference: 16 PMOS 0.15/30 um, gate at vss, 6 to 21 nA over the corners} 1460 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MU0 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -600 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1420 -570 1420 -530 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=MU1 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -500 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l18 sig_type=std_logic lab=vss}
N 1420 -470 1420 -430 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MU2 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
N 1420 -370 1420 -330 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MU3 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -300 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1420 -270 1420 -230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MU4 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1420 -170 1420 -130 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MU5 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1420 -70 1420 -30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MU6 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1420 30 1420 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MU7 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l30 sig_type=std_logic lab=vss}
N 1420 130 1420 170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MU8 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 200 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l32 sig_type=std_logic lab=vss}
N 1420 230 1420 270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MU9 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 300 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1420 330 1420 370 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MU10 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 400 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1420 430 1420 470 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MU11 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 500 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1420 530 1420 570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MU12 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 600 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1420 630 1420 670 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MU13 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 700 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l42 sig_type=std_logic lab=vss}
N 1420 730 1420 770 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MU14 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 800 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l44 sig_type=std_logic lab=vss}
N 1420 830 1420 870 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MU15 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 900 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1420 -630 1420 -660 {}
C {lab_pin.sym} 1420 -660 0 0 {name=l47 sig_type=std_logic lab=vdd}
N 1420 930 1420 1120 {lab=ref}
N 1420 1120 100 1120 {lab=ref}
N 100 1120 100 940 {lab=ref}
T {INV1 0.5/1 um over 0.3/1 um: a high threshold keeps kick high while a supply step lifts sense,} 560 260 0 0 0.25 0.25 {}
T {and a small NMOS gate, whose leakage loads sense at 125 C} 560 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MI1N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 0 {name=l49 sig_type=std_logic lab=vss}
N 820 420 820 390 {}
C {lab_pin.sym} 820 390 0 0 {name=l50 sig_type=std_logic lab=vdd}
N 820 580 820 610 {}
C {lab_pin.sym} 820 610 0 0 {name=l51 sig_type=std_logic lab=vss}
N 740 450 740 500 {lab=sense}
N 740 500 740 550 {lab=sense}
N 740 450 780 450 {lab=sense}
N 740 550 780 550 {lab=sense}
N 820 480 820 500 {lab=kick}
N 820 500 820 520 {lab=kick}
N 820 500 900 500 {lab=kick}
T {37 fF holds sense low} 620 760 0 0 0.25 0.25 {}
T {through a supply step} 620 780 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 650 0 0 {name=CS model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 700 500 700 620 {lab=sense}
N 700 680 700 710 {}
C {lab_pin.sym} 700 710 0 0 {name=l52 sig_type=std_logic lab=vss}
T {INV2: NMOS 0.5/20 um leaks under 3 nA at 125 C while ready is high} 900 620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 450 0 0 {name=MI2P l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MI2N l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 550 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1020 420 1020 390 {}
C {lab_pin.sym} 1020 390 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 1020 580 1020 610 {}
C {lab_pin.sym} 1020 610 0 0 {name=l56 sig_type=std_logic lab=vss}
N 900 500 940 500 {lab=kick}
N 940 450 940 500 {lab=kick}
N 940 500 940 550 {lab=kick}
N 940 450 980 450 {lab=kick}
N 940 550 980 550 {lab=kick}
N 1020 480 1020 500 {lab=ready}
N 1020 500 1020 520 {lab=ready}
N 1020 500 1100 500 {lab=ready}
N 1100 500 1140 500 {lab=ready}
N 1140 500 1300 500 {lab=ready}
T {o1 pull-up 0.15/120 um holds the op-amp's second stage off with 20 to 90 nA, which the op-amp's first stage} 900 -160 0 0 0.25 0.25 {}
T {overrides once the core biases it. One long device leaves no floating node.} 900 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MO l=120u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l57 sig_type=std_logic lab=vdd}
N 1140 300 1180 300 {lab=ready}
N 1140 300 1140 500 {lab=ready}
N 1220 270 1220 240 {}
C {lab_pin.sym} 1220 240 0 0 {name=l58 sig_type=std_logic lab=vdd}
N 1220 330 1220 380 {lab=o1}
N 1220 380 1300 380 {lab=o1}
N 900 500 900 760 {lab=kick}
N 900 760 300 760 {lab=kick}
N 300 760 300 600 {lab=kick}
N 300 600 380 600 {lab=kick}
T {start devices 0.15/20 um: 0.5 to 1.8 uA, a limited pull that the loop takes over without a kick,} 900 900 0 0 0.25 0.25 {}
T {and L for leakage under 3 nA at 125 C} 900 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MST l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 800 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 800 0 0 {name=MSTC l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 800 0 0 {name=l60 sig_type=std_logic lab=vss}
N 900 760 1060 760 {lab=kick}
N 1060 760 1200 760 {lab=kick}
N 1060 760 1060 800 {lab=kick}
N 1060 800 1080 800 {lab=kick}
N 1200 760 1200 800 {lab=kick}
N 1200 800 1230 800 {lab=kick}
N 1120 770 1120 740 {}
C {lab_pin.sym} 1120 740 0 0 {name=l61 sig_type=std_logic lab=vg}
N 1270 770 1270 740 {}
C {lab_pin.sym} 1270 740 0 0 {name=l62 sig_type=std_logic lab=vcp}
N 1120 830 1120 860 {}
C {lab_pin.sym} 1120 860 0 0 {name=l63 sig_type=std_logic lab=vss}
N 1270 830 1270 860 {}
C {lab_pin.sym} 1270 860 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 500 0 0 {name=l65 sig_type=std_logic lab=sense}
C {lab_pin.sym} 100 940 0 0 {name=l66 sig_type=std_logic lab=ref}
C {lab_pin.sym} 900 500 0 0 {name=l67 sig_type=std_logic lab=kick}
