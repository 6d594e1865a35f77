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
T {latch} 0 -80 0 0 0.2 0.2 {}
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
T {as M1} 220 45 0 0 0.15 0.15 {}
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
T {as M3} 780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l17 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1140 30 0 0 {name=l18 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=absent}
C {lab_pin.sym} 1140 0 0 0 {name=l20 sig_type=std_logic lab=avss}
T {power-down default, 14x the current of M3} 1060 45 0 0 0.15 0.15 {}
T {dvdd sense} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 20 370 0 0 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l23 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {diode, tip1 2.59 < 2.84 < 3.09 V with dvdd up} -60 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 400 0 0 {name=M6 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 430 0 0 {name=l25 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 300 370 0 0 {name=l26 sig_type=std_logic lab=tip1}
C {lab_pin.sym} 260 400 0 0 {name=l27 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 300 400 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {diode, tip2 1.97 < 2.16 < 2.35 V with dvdd up} 220 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=M7 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 370 0 0 {name=l30 sig_type=std_logic lab=tip2}
C {lab_pin.sym} 540 400 0 0 {name=l31 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {gate on dvdd, 0.0005 to 4.6 nA while dvdd is up} 500 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=M8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l33 sig_type=std_logic lab=sense}
C {lab_pin.sym} 860 430 0 0 {name=l34 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 400 0 0 {name=l35 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 860 400 0 0 {name=l36 sig_type=std_logic lab=avss}
T {holds sense under 0.2 mV with dvdd up} 780 445 0 0 0.15 0.15 {}
T {sense 1.48 < 2.06 < 2.68 V without dvdd, flips the latch below at 0.63 to 0.81 V} 0 480 0 0 0.15 0.15 {}
T {dvdd-absent latch, no static current in either state} 0 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 sig_type=std_logic lab=absent}
C {lab_pin.sym} 20 830 0 0 {name=l38 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 800 0 0 {name=l39 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 20 800 0 0 {name=l40 sig_type=std_logic lab=avss}
T {over 3x M13 at dvdd 1.08 V, releases the default} -60 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 800 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l41 sig_type=std_logic lab=present}
C {lab_pin.sym} 300 830 0 0 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 800 0 0 {name=l43 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 800 0 0 {name=l44 sig_type=std_logic lab=avss}
T {beats M14 once sense passes 0.63 to 0.81 V} 220 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=M13 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 830 0 0 {name=l45 sig_type=std_logic lab=absent}
C {lab_pin.sym} 580 770 0 0 {name=l46 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 800 0 0 {name=l47 sig_type=std_logic lab=present}
C {lab_pin.sym} 580 800 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {long, weak against M11} 500 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=M14 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l49 sig_type=std_logic lab=present}
C {lab_pin.sym} 860 770 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 800 0 0 {name=l51 sig_type=std_logic lab=absent}
C {lab_pin.sym} 860 800 0 0 {name=l52 sig_type=std_logic lab=avdd}
T {long, weak against M12} 780 845 0 0 0.15 0.15 {}
T {output buffers} 0 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M9p l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1170 0 0 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1200 0 0 {name=l55 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 1200 0 0 {name=l56 sig_type=std_logic lab=avdd}
T {output buffer, 50 fF load} -60 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1200 0 0 {name=M9n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 1230 0 0 {name=l58 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 1200 0 0 {name=l59 sig_type=std_logic lab=sa}
C {lab_pin.sym} 300 1200 0 0 {name=l60 sig_type=std_logic lab=avss}
T {as M9p} 220 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1200 0 0 {name=M10p l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1230 0 0 {name=l61 sig_type=std_logic lab=outb}
C {lab_pin.sym} 580 1170 0 0 {name=l62 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 1200 0 0 {name=l63 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 1200 0 0 {name=l64 sig_type=std_logic lab=avdd}
T {as M9p} 500 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=M10n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l65 sig_type=std_logic lab=outb}
C {lab_pin.sym} 860 1230 0 0 {name=l66 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1200 0 0 {name=l67 sig_type=std_logic lab=sb}
C {lab_pin.sym} 860 1200 0 0 {name=l68 sig_type=std_logic lab=avss}
T {as M9p} 780 1245 0 0 0.15 0.15 {}
