v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=y}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=yb}
C {opin.sym} -400 -310 0 0 {name=p4 lab=p1}
C {opin.sym} -400 -280 0 0 {name=p5 lab=p1b}
C {opin.sym} -400 -250 0 0 {name=p6 lab=p1d}
C {opin.sym} -400 -220 0 0 {name=p7 lab=p1db}
C {opin.sym} -400 -190 0 0 {name=p8 lab=p2}
C {opin.sym} -400 -160 0 0 {name=p9 lab=p2b}
C {opin.sym} -400 -130 0 0 {name=p10 lab=p2d}
C {opin.sym} -400 -100 0 0 {name=p11 lab=p2db}
C {opin.sym} -400 -70 0 0 {name=p12 lab=dp}
C {opin.sym} -400 -40 0 0 {name=p13 lab=dpb}
C {opin.sym} -400 -10 0 0 {name=p14 lab=dn}
C {opin.sym} -400 20 0 0 {name=p15 lab=dnb}
C {iopin.sym} -400 50 0 0 {name=p16 lab=avdd}
C {iopin.sym} -400 80 0 0 {name=p17 lab=avss}
T {two-phase non-overlapping clock with delayed phases and DAC select} -400 -620 0 0 0.3 0.3 {}
T {loads: switch gates of both int_sw copies and both cores, and the wire estimates of sdm_core} -400 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MC1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {input buffer, one stdcell-sized load} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MC1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MC2p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 -30 0 0 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MC2n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 860 30 0 0 {name=l14 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=avss}
T {phase 1: core, early lines, delay, delayed lines, feedback} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MA1pa l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 sig_type=std_logic lab=a1_mid}
C {lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {on after the other phase has ended} -60 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=MA1pb l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 430 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 300 370 0 0 {name=l22 sig_type=std_logic lab=a1_mid}
C {lab_pin.sym} 260 400 0 0 {name=l23 sig_type=std_logic lab=f2d}
C {lab_pin.sym} 300 400 0 0 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 400 0 0 {name=MA1na l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 0 {name=l25 sig_type=std_logic lab=a1}
C {lab_pin.sym} 580 430 0 0 {name=l26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 540 400 0 0 {name=l27 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MA1nb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 430 0 0 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 400 0 0 {name=l31 sig_type=std_logic lab=f2d}
C {lab_pin.sym} 860 400 0 0 {name=l32 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 400 0 0 {name=MB1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 430 0 0 {name=l33 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1140 370 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 400 0 0 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1140 400 0 0 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MB1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l37 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1420 430 0 0 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 400 0 0 {name=l39 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1420 400 0 0 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=ME1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l41 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1700 370 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 400 0 0 {name=l43 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1700 400 0 0 {name=l44 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 400 0 0 {name=ME1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 0 {name=l45 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 1980 430 0 0 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 400 0 0 {name=l47 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 1980 400 0 0 {name=l48 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP1p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 570 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l51 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=avdd}
T {line driver, 0.5 ns edge into 180 fF} -60 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 600 0 0 {name=MP1n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l53 sig_type=std_logic lab=p1}
C {lab_pin.sym} 300 630 0 0 {name=l54 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 600 0 0 {name=l55 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 300 600 0 0 {name=l56 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=MQ1p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 0 {name=l57 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 580 570 0 0 {name=l58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 600 0 0 {name=l59 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 580 600 0 0 {name=l60 sig_type=std_logic lab=avdd}
T {complement driver, 280 fF} 500 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MQ1n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l61 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 860 630 0 0 {name=l62 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 600 0 0 {name=l63 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 860 600 0 0 {name=l64 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MR10p l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 20 770 0 0 {name=l66 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 800 0 0 {name=l67 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 800 0 0 {name=l68 sig_type=std_logic lab=avdd}
T {early to delayed spacing, L 1.5u} -60 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 800 0 0 {name=MR10n l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l69 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 300 830 0 0 {name=l70 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 800 0 0 {name=l71 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 300 800 0 0 {name=l72 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=MR11p l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 0 {name=l73 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 770 0 0 {name=l74 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 800 0 0 {name=l75 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 580 800 0 0 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 800 0 0 {name=MR11n l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l77 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 830 0 0 {name=l78 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 800 0 0 {name=l79 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 860 800 0 0 {name=l80 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 800 0 0 {name=MF1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 830 0 0 {name=l81 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1140 770 0 0 {name=l82 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 800 0 0 {name=l83 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 800 0 0 {name=l84 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MF1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l85 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1420 830 0 0 {name=l86 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 800 0 0 {name=l87 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 800 0 0 {name=l88 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=MG1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l89 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1700 770 0 0 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 800 0 0 {name=l91 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1700 800 0 0 {name=l92 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 800 0 0 {name=MG1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 770 0 0 {name=l93 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1980 830 0 0 {name=l94 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 800 0 0 {name=l95 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1980 800 0 0 {name=l96 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MR1p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l97 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 20 970 0 0 {name=l98 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l99 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 20 1000 0 0 {name=l100 sig_type=std_logic lab=avdd}
T {delayed line driver} -60 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1000 0 0 {name=MR1n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l101 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 300 1030 0 0 {name=l102 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 1000 0 0 {name=l103 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 300 1000 0 0 {name=l104 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1000 0 0 {name=MS1p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1030 0 0 {name=l105 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 580 970 0 0 {name=l106 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1000 0 0 {name=l107 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 580 1000 0 0 {name=l108 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MS1n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l109 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 860 1030 0 0 {name=l110 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1000 0 0 {name=l111 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 860 1000 0 0 {name=l112 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MT1p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l113 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 1170 0 0 {name=l114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1200 0 0 {name=l115 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 20 1200 0 0 {name=l116 sig_type=std_logic lab=avdd}
T {senses the last line to turn off} -60 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1200 0 0 {name=MT1n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l117 sig_type=std_logic lab=f1}
C {lab_pin.sym} 300 1230 0 0 {name=l118 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 1200 0 0 {name=l119 sig_type=std_logic lab=p1db}
C {lab_pin.sym} 300 1200 0 0 {name=l120 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1200 0 0 {name=MG10p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1230 0 0 {name=l121 sig_type=std_logic lab=g1_1}
C {lab_pin.sym} 580 1170 0 0 {name=l122 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1200 0 0 {name=l123 sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 1200 0 0 {name=l124 sig_type=std_logic lab=avdd}
T {non-overlap gap, six stages of L 2u} 500 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MG10n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l125 sig_type=std_logic lab=g1_1}
C {lab_pin.sym} 860 1230 0 0 {name=l126 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1200 0 0 {name=l127 sig_type=std_logic lab=f1}
C {lab_pin.sym} 860 1200 0 0 {name=l128 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1200 0 0 {name=MG11p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 0 {name=l129 sig_type=std_logic lab=g1_2}
C {lab_pin.sym} 1140 1170 0 0 {name=l130 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 1200 0 0 {name=l131 sig_type=std_logic lab=g1_1}
C {lab_pin.sym} 1140 1200 0 0 {name=l132 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MG11n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l133 sig_type=std_logic lab=g1_2}
C {lab_pin.sym} 1420 1230 0 0 {name=l134 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 1200 0 0 {name=l135 sig_type=std_logic lab=g1_1}
C {lab_pin.sym} 1420 1200 0 0 {name=l136 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=MG12p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l137 sig_type=std_logic lab=g1_3}
C {lab_pin.sym} 1700 1170 0 0 {name=l138 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l139 sig_type=std_logic lab=g1_2}
C {lab_pin.sym} 1700 1200 0 0 {name=l140 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1200 0 0 {name=MG12n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1170 0 0 {name=l141 sig_type=std_logic lab=g1_3}
C {lab_pin.sym} 1980 1230 0 0 {name=l142 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 1200 0 0 {name=l143 sig_type=std_logic lab=g1_2}
C {lab_pin.sym} 1980 1200 0 0 {name=l144 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MG13p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l145 sig_type=std_logic lab=g1_4}
C {lab_pin.sym} 20 1370 0 0 {name=l146 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1400 0 0 {name=l147 sig_type=std_logic lab=g1_3}
C {lab_pin.sym} 20 1400 0 0 {name=l148 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1400 0 0 {name=MG13n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l149 sig_type=std_logic lab=g1_4}
C {lab_pin.sym} 300 1430 0 0 {name=l150 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 1400 0 0 {name=l151 sig_type=std_logic lab=g1_3}
C {lab_pin.sym} 300 1400 0 0 {name=l152 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1400 0 0 {name=MG14p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1430 0 0 {name=l153 sig_type=std_logic lab=g1_5}
C {lab_pin.sym} 580 1370 0 0 {name=l154 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1400 0 0 {name=l155 sig_type=std_logic lab=g1_4}
C {lab_pin.sym} 580 1400 0 0 {name=l156 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1400 0 0 {name=MG14n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l157 sig_type=std_logic lab=g1_5}
C {lab_pin.sym} 860 1430 0 0 {name=l158 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1400 0 0 {name=l159 sig_type=std_logic lab=g1_4}
C {lab_pin.sym} 860 1400 0 0 {name=l160 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1400 0 0 {name=MG15p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1430 0 0 {name=l161 sig_type=std_logic lab=f1d}
C {lab_pin.sym} 1140 1370 0 0 {name=l162 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 1400 0 0 {name=l163 sig_type=std_logic lab=g1_5}
C {lab_pin.sym} 1140 1400 0 0 {name=l164 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MG15n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l165 sig_type=std_logic lab=f1d}
C {lab_pin.sym} 1420 1430 0 0 {name=l166 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 1400 0 0 {name=l167 sig_type=std_logic lab=g1_5}
C {lab_pin.sym} 1420 1400 0 0 {name=l168 sig_type=std_logic lab=avss}
T {phase 2: core, early lines, delay, delayed lines, feedback} 0 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MA2pa l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l169 sig_type=std_logic lab=a2_mid}
C {lab_pin.sym} 20 1770 0 0 {name=l170 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1800 0 0 {name=l171 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1800 0 0 {name=l172 sig_type=std_logic lab=avdd}
T {on after the other phase has ended} -60 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1800 0 0 {name=MA2pb l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1830 0 0 {name=l173 sig_type=std_logic lab=a2}
C {lab_pin.sym} 300 1770 0 0 {name=l174 sig_type=std_logic lab=a2_mid}
C {lab_pin.sym} 260 1800 0 0 {name=l175 sig_type=std_logic lab=f1d}
C {lab_pin.sym} 300 1800 0 0 {name=l176 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1800 0 0 {name=MA2na l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1770 0 0 {name=l177 sig_type=std_logic lab=a2}
C {lab_pin.sym} 580 1830 0 0 {name=l178 sig_type=std_logic lab=avss}
C {lab_pin.sym} 540 1800 0 0 {name=l179 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 1800 0 0 {name=l180 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=MA2nb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=l181 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 1830 0 0 {name=l182 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1800 0 0 {name=l183 sig_type=std_logic lab=f1d}
C {lab_pin.sym} 860 1800 0 0 {name=l184 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1800 0 0 {name=MB2p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1830 0 0 {name=l185 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1140 1770 0 0 {name=l186 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 1800 0 0 {name=l187 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1140 1800 0 0 {name=l188 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1800 0 0 {name=MB2n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l189 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1420 1830 0 0 {name=l190 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 1800 0 0 {name=l191 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1420 1800 0 0 {name=l192 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=ME2p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1830 0 0 {name=l193 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1700 1770 0 0 {name=l194 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 1800 0 0 {name=l195 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1700 1800 0 0 {name=l196 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1800 0 0 {name=ME2n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1770 0 0 {name=l197 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 1980 1830 0 0 {name=l198 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 1800 0 0 {name=l199 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 1980 1800 0 0 {name=l200 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MP2p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l201 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 1970 0 0 {name=l202 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2000 0 0 {name=l203 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 20 2000 0 0 {name=l204 sig_type=std_logic lab=avdd}
T {line driver, 0.5 ns edge into 180 fF} -60 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2000 0 0 {name=MP2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l205 sig_type=std_logic lab=p2}
C {lab_pin.sym} 300 2030 0 0 {name=l206 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 2000 0 0 {name=l207 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 300 2000 0 0 {name=l208 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2000 0 0 {name=MQ2p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2030 0 0 {name=l209 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 580 1970 0 0 {name=l210 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2000 0 0 {name=l211 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 580 2000 0 0 {name=l212 sig_type=std_logic lab=avdd}
T {complement driver, 280 fF} 500 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2000 0 0 {name=MQ2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1970 0 0 {name=l213 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 860 2030 0 0 {name=l214 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 2000 0 0 {name=l215 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 860 2000 0 0 {name=l216 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MR20p l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l217 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 20 2170 0 0 {name=l218 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2200 0 0 {name=l219 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 20 2200 0 0 {name=l220 sig_type=std_logic lab=avdd}
T {early to delayed spacing, L 1.5u} -60 2245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2200 0 0 {name=MR20n l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l221 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 300 2230 0 0 {name=l222 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 2200 0 0 {name=l223 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 300 2200 0 0 {name=l224 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2200 0 0 {name=MR21p l=1.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2230 0 0 {name=l225 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 2170 0 0 {name=l226 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2200 0 0 {name=l227 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 580 2200 0 0 {name=l228 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MR21n l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l229 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 2230 0 0 {name=l230 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 2200 0 0 {name=l231 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 860 2200 0 0 {name=l232 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2200 0 0 {name=MF2p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2230 0 0 {name=l233 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1140 2170 0 0 {name=l234 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 2200 0 0 {name=l235 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1140 2200 0 0 {name=l236 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2200 0 0 {name=MF2n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 0 0 {name=l237 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1420 2230 0 0 {name=l238 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 2200 0 0 {name=l239 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 2200 0 0 {name=l240 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=MG2p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 0 {name=l241 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1700 2170 0 0 {name=l242 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 2200 0 0 {name=l243 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1700 2200 0 0 {name=l244 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 2200 0 0 {name=MG2n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2170 0 0 {name=l245 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1980 2230 0 0 {name=l246 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 2200 0 0 {name=l247 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 1980 2200 0 0 {name=l248 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MR2p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l249 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 20 2370 0 0 {name=l250 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2400 0 0 {name=l251 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 20 2400 0 0 {name=l252 sig_type=std_logic lab=avdd}
T {delayed line driver} -60 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 2400 0 0 {name=MR2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l253 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 300 2430 0 0 {name=l254 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 2400 0 0 {name=l255 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 300 2400 0 0 {name=l256 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2400 0 0 {name=MS2p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2430 0 0 {name=l257 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 580 2370 0 0 {name=l258 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 2400 0 0 {name=l259 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 580 2400 0 0 {name=l260 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2400 0 0 {name=MS2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 0 {name=l261 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 860 2430 0 0 {name=l262 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 2400 0 0 {name=l263 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 860 2400 0 0 {name=l264 sig_type=std_logic lab=avss}
T {DAC select: dp = p2d and y, dn = p2d and yb} 0 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MH1pa l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l265 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 20 2770 0 0 {name=l266 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 2800 0 0 {name=l267 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 2800 0 0 {name=l268 sig_type=std_logic lab=avdd}
T {gated with the delayed phase, so dp and dn never overlap} -60 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 2800 0 0 {name=MH1pb l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2830 0 0 {name=l269 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 300 2770 0 0 {name=l270 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 2800 0 0 {name=l271 sig_type=std_logic lab=y}
C {lab_pin.sym} 300 2800 0 0 {name=l272 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2800 0 0 {name=MH1na l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2770 0 0 {name=l273 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 580 2830 0 0 {name=l274 sig_type=std_logic lab=h1_mid}
C {lab_pin.sym} 540 2800 0 0 {name=l275 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 2800 0 0 {name=l276 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2800 0 0 {name=MH1nb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 0 {name=l277 sig_type=std_logic lab=h1_mid}
C {lab_pin.sym} 860 2830 0 0 {name=l278 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 2800 0 0 {name=l279 sig_type=std_logic lab=y}
C {lab_pin.sym} 860 2800 0 0 {name=l280 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2800 0 0 {name=MH2p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2830 0 0 {name=l281 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1140 2770 0 0 {name=l282 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 2800 0 0 {name=l283 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1140 2800 0 0 {name=l284 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2800 0 0 {name=MH2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2770 0 0 {name=l285 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1420 2830 0 0 {name=l286 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 2800 0 0 {name=l287 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 1420 2800 0 0 {name=l288 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MH3p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l289 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 20 2970 0 0 {name=l290 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3000 0 0 {name=l291 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 20 3000 0 0 {name=l292 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 3000 0 0 {name=MH3n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l293 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 300 3030 0 0 {name=l294 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 3000 0 0 {name=l295 sig_type=std_logic lab=dpn}
C {lab_pin.sym} 300 3000 0 0 {name=l296 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3000 0 0 {name=MH4p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3030 0 0 {name=l297 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 580 2970 0 0 {name=l298 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 3000 0 0 {name=l299 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 580 3000 0 0 {name=l300 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=MH4n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 0 {name=l301 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 860 3030 0 0 {name=l302 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 3000 0 0 {name=l303 sig_type=std_logic lab=dpq}
C {lab_pin.sym} 860 3000 0 0 {name=l304 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3200 0 0 {name=MK1pa l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 0 {name=l305 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 20 3170 0 0 {name=l306 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3200 0 0 {name=l307 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 3200 0 0 {name=l308 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 3200 0 0 {name=MK1pb l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 3230 0 0 {name=l309 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 300 3170 0 0 {name=l310 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 3200 0 0 {name=l311 sig_type=std_logic lab=yb}
C {lab_pin.sym} 300 3200 0 0 {name=l312 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3200 0 0 {name=MK1na l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3170 0 0 {name=l313 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 580 3230 0 0 {name=l314 sig_type=std_logic lab=k1_mid}
C {lab_pin.sym} 540 3200 0 0 {name=l315 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 3200 0 0 {name=l316 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3200 0 0 {name=MK1nb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3170 0 0 {name=l317 sig_type=std_logic lab=k1_mid}
C {lab_pin.sym} 860 3230 0 0 {name=l318 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 3200 0 0 {name=l319 sig_type=std_logic lab=yb}
C {lab_pin.sym} 860 3200 0 0 {name=l320 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 3200 0 0 {name=MK2p l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3230 0 0 {name=l321 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1140 3170 0 0 {name=l322 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 3200 0 0 {name=l323 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1140 3200 0 0 {name=l324 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3200 0 0 {name=MK2n l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=l325 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1420 3230 0 0 {name=l326 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 3200 0 0 {name=l327 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1420 3200 0 0 {name=l328 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3400 0 0 {name=MK3p l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 0 {name=l329 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 20 3370 0 0 {name=l330 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3400 0 0 {name=l331 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 20 3400 0 0 {name=l332 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 3400 0 0 {name=MK3n l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3370 0 0 {name=l333 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 300 3430 0 0 {name=l334 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 3400 0 0 {name=l335 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 300 3400 0 0 {name=l336 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3400 0 0 {name=MK4p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3430 0 0 {name=l337 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 580 3370 0 0 {name=l338 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 3400 0 0 {name=l339 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 580 3400 0 0 {name=l340 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3400 0 0 {name=MK4n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3370 0 0 {name=l341 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 860 3430 0 0 {name=l342 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 3400 0 0 {name=l343 sig_type=std_logic lab=dnq}
C {lab_pin.sym} 860 3400 0 0 {name=l344 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MT2pa l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l345 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 3570 0 0 {name=l346 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3600 0 0 {name=l347 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 20 3600 0 0 {name=l348 sig_type=std_logic lab=avdd}
T {senses the last lines to turn off: p2db and the DAC lines, which carry more load} -60 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 3600 0 0 {name=MT2na l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3570 0 0 {name=l349 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 3630 0 0 {name=l350 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 260 3600 0 0 {name=l351 sig_type=std_logic lab=p2db}
C {lab_pin.sym} 300 3600 0 0 {name=l352 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3600 0 0 {name=MG20p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3630 0 0 {name=l353 sig_type=std_logic lab=g2_1}
C {lab_pin.sym} 580 3570 0 0 {name=l354 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 3600 0 0 {name=l355 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 3600 0 0 {name=l356 sig_type=std_logic lab=avdd}
T {non-overlap gap, six stages of L 2u} 500 3645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3600 0 0 {name=MG20n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3570 0 0 {name=l357 sig_type=std_logic lab=g2_1}
C {lab_pin.sym} 860 3630 0 0 {name=l358 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 3600 0 0 {name=l359 sig_type=std_logic lab=f2}
C {lab_pin.sym} 860 3600 0 0 {name=l360 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 3600 0 0 {name=MG21p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3630 0 0 {name=l361 sig_type=std_logic lab=g2_2}
C {lab_pin.sym} 1140 3570 0 0 {name=l362 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 3600 0 0 {name=l363 sig_type=std_logic lab=g2_1}
C {lab_pin.sym} 1140 3600 0 0 {name=l364 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3600 0 0 {name=MG21n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3570 0 0 {name=l365 sig_type=std_logic lab=g2_2}
C {lab_pin.sym} 1420 3630 0 0 {name=l366 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 3600 0 0 {name=l367 sig_type=std_logic lab=g2_1}
C {lab_pin.sym} 1420 3600 0 0 {name=l368 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3600 0 0 {name=MG22p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3630 0 0 {name=l369 sig_type=std_logic lab=g2_3}
C {lab_pin.sym} 1700 3570 0 0 {name=l370 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 3600 0 0 {name=l371 sig_type=std_logic lab=g2_2}
C {lab_pin.sym} 1700 3600 0 0 {name=l372 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 3600 0 0 {name=MG22n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3570 0 0 {name=l373 sig_type=std_logic lab=g2_3}
C {lab_pin.sym} 1980 3630 0 0 {name=l374 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 3600 0 0 {name=l375 sig_type=std_logic lab=g2_2}
C {lab_pin.sym} 1980 3600 0 0 {name=l376 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3800 0 0 {name=MG23p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=l377 sig_type=std_logic lab=g2_4}
C {lab_pin.sym} 20 3770 0 0 {name=l378 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 3800 0 0 {name=l379 sig_type=std_logic lab=g2_3}
C {lab_pin.sym} 20 3800 0 0 {name=l380 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 3800 0 0 {name=MG23n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3770 0 0 {name=l381 sig_type=std_logic lab=g2_4}
C {lab_pin.sym} 300 3830 0 0 {name=l382 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 3800 0 0 {name=l383 sig_type=std_logic lab=g2_3}
C {lab_pin.sym} 300 3800 0 0 {name=l384 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 3800 0 0 {name=MG24p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3830 0 0 {name=l385 sig_type=std_logic lab=g2_5}
C {lab_pin.sym} 580 3770 0 0 {name=l386 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 3800 0 0 {name=l387 sig_type=std_logic lab=g2_4}
C {lab_pin.sym} 580 3800 0 0 {name=l388 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3800 0 0 {name=MG24n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3770 0 0 {name=l389 sig_type=std_logic lab=g2_5}
C {lab_pin.sym} 860 3830 0 0 {name=l390 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 3800 0 0 {name=l391 sig_type=std_logic lab=g2_4}
C {lab_pin.sym} 860 3800 0 0 {name=l392 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 3800 0 0 {name=MG25p l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3830 0 0 {name=l393 sig_type=std_logic lab=f2d}
C {lab_pin.sym} 1140 3770 0 0 {name=l394 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 3800 0 0 {name=l395 sig_type=std_logic lab=g2_5}
C {lab_pin.sym} 1140 3800 0 0 {name=l396 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3800 0 0 {name=MG25n l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3770 0 0 {name=l397 sig_type=std_logic lab=f2d}
C {lab_pin.sym} 1420 3830 0 0 {name=l398 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 3800 0 0 {name=l399 sig_type=std_logic lab=g2_5}
C {lab_pin.sym} 1420 3800 0 0 {name=l400 sig_type=std_logic lab=avss}
T {three-input NAND, stack widened threefold} -60 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=MT2pb l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 0 {name=l901 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 3970 0 0 {name=l902 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 4000 0 0 {name=l903 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 20 4000 0 0 {name=l904 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 4000 0 0 {name=MT2pc l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 4030 0 0 {name=l905 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 3970 0 0 {name=l906 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 4000 0 0 {name=l907 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 300 4000 0 0 {name=l908 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 4000 0 0 {name=MT2nb l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3970 0 0 {name=l909 sig_type=std_logic lab=t2_a}
C {lab_pin.sym} 580 4030 0 0 {name=l910 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 540 4000 0 0 {name=l911 sig_type=std_logic lab=dpb}
C {lab_pin.sym} 580 4000 0 0 {name=l912 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4000 0 0 {name=MT2nc l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3970 0 0 {name=l913 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 860 4030 0 0 {name=l914 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 4000 0 0 {name=l915 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 860 4000 0 0 {name=l916 sig_type=std_logic lab=avss}
