v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inb}
C {opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {opin.sym} -400 -310 0 0 {name=p4 lab=outb}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=dvdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=avss}
T {dvdd to avdd level shifter, out = 1 without dvdd} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avss}
T {pull-down over 2x PMOS current at dvdd 1.08 V, avdd 3.6 V, ss} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=sb}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=inb}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=M3 l=1.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l9 sig_type=std_logic lab=sa}
C {lab_pin.sym} 580 -30 0 0 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {long L keeps the load weak} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M4 l=1.0u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l13 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 -30 0 0 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {power-down default: sb pulled up while dvdd is 0 V, then sa pulled down} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l17 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {two diodes hold the pull-up under 10 nA while dvdd is up} -60 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 430 0 0 {name=l21 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 300 370 0 0 {name=l22 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 260 400 0 0 {name=l23 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 300 400 0 0 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=M7 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 370 0 0 {name=l26 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 540 400 0 0 {name=l27 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 400 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {gate on dvdd, 0.16 to 50 nA over corners once dvdd is 0 V} 500 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l29 sig_type=std_logic lab=sa}
C {lab_pin.sym} 860 430 0 0 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 400 0 0 {name=l31 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 400 0 0 {name=l32 sig_type=std_logic lab=avss}
T {completes the flip, off whenever sb is low} 780 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M9p l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 570 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l35 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=avdd}
T {output buffer, 50 fF load} -60 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 600 0 0 {name=M9n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 630 0 0 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 600 0 0 {name=l39 sig_type=std_logic lab=sa}
C {lab_pin.sym} 300 600 0 0 {name=l40 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=M10p l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 0 {name=l41 sig_type=std_logic lab=outb}
C {lab_pin.sym} 580 570 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 600 0 0 {name=l43 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 600 0 0 {name=l44 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M10n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l45 sig_type=std_logic lab=outb}
C {lab_pin.sym} 860 630 0 0 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 600 0 0 {name=l47 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 600 0 0 {name=l48 sig_type=std_logic lab=avss}
