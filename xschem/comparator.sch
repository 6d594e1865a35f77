v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -310 0 0 {name=p4 lab=q}
C {opin.sym} -400 -280 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=avss}
T {StrongARM comparator with NAND hold latch} -400 -520 0 0 0.3 0.3 {}
T {outm falls when inp > inn, which sets q} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avss}
T {tail: 4u for a fast first phase} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M1 l=1.0u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=xm}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=avss}
T {input pair: 12 um2 for 20 mV 3 sigma with the latch} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=M2 l=1.0u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=avss}
T {matched to M1} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=outm}
C {lab_pin.sym} 860 30 0 0 {name=l14 sig_type=std_logic lab=xm}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=avss}
T {latch NMOS, area for its share of offset} 780 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M4 l=0.8u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 30 0 0 {name=l18 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1140 0 0 0 {name=l20 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l21 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1420 -30 0 0 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {latch PMOS, area for its share of offset} 1340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=M6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 -30 0 0 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 170 0 0 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 200 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {precharge, reset within 20 ns} -60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 200 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 170 0 0 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 200 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 300 200 0 0 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 0 {name=l37 sig_type=std_logic lab=xm}
C {lab_pin.sym} 580 170 0 0 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 200 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {precharge of inner nodes clears the memory} 500 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l41 sig_type=std_logic lab=xp}
C {lab_pin.sym} 860 170 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 200 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 200 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {buffers keep the state-dependent NAND input load off outm and outp} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MB1p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l45 sig_type=std_logic lab=sm}
C {lab_pin.sym} 20 570 0 0 {name=l46 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l47 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 600 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {low threshold, trips only on the regenerated side} -60 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 600 0 0 {name=MB1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l49 sig_type=std_logic lab=sm}
C {lab_pin.sym} 300 630 0 0 {name=l50 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 600 0 0 {name=l51 sig_type=std_logic lab=outm}
C {lab_pin.sym} 300 600 0 0 {name=l52 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=MB2p l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 0 {name=l53 sig_type=std_logic lab=rm}
C {lab_pin.sym} 580 570 0 0 {name=l54 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 600 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l56 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=MB2n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l57 sig_type=std_logic lab=rm}
C {lab_pin.sym} 860 630 0 0 {name=l58 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 600 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 860 600 0 0 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 600 0 0 {name=MB3p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 630 0 0 {name=l61 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1140 570 0 0 {name=l62 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1100 600 0 0 {name=l63 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1140 600 0 0 {name=l64 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MB3n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l65 sig_type=std_logic lab=setb}
C {lab_pin.sym} 1420 630 0 0 {name=l66 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1380 600 0 0 {name=l67 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1420 600 0 0 {name=l68 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=MB4p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l69 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1700 570 0 0 {name=l70 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1660 600 0 0 {name=l71 sig_type=std_logic lab=rm}
C {lab_pin.sym} 1700 600 0 0 {name=l72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 600 0 0 {name=MB4n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l73 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 1980 630 0 0 {name=l74 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1940 600 0 0 {name=l75 sig_type=std_logic lab=rm}
C {lab_pin.sym} 1980 600 0 0 {name=l76 sig_type=std_logic lab=avss}
T {hold latch: active-low set and reset} 0 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MN1pa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l77 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 970 0 0 {name=l78 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1000 0 0 {name=l79 sig_type=std_logic lab=setb}
C {lab_pin.sym} 20 1000 0 0 {name=l80 sig_type=std_logic lab=avdd}
T {drives clkgen y and lvldn, 15 fF} -60 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1000 0 0 {name=MN1pb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1030 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 970 0 0 {name=l82 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 1000 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 1000 0 0 {name=l84 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1000 0 0 {name=MN1na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 970 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 1030 0 0 {name=l86 sig_type=std_logic lab=n1_mid}
C {lab_pin.sym} 540 1000 0 0 {name=l87 sig_type=std_logic lab=setb}
C {lab_pin.sym} 580 1000 0 0 {name=l88 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MN1nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l89 sig_type=std_logic lab=n1_mid}
C {lab_pin.sym} 860 1030 0 0 {name=l90 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1000 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1000 0 0 {name=l92 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MN2pa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l93 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1170 0 0 {name=l94 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 1200 0 0 {name=l95 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 20 1200 0 0 {name=l96 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 1200 0 0 {name=MN2pb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1230 0 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 300 1170 0 0 {name=l98 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 1200 0 0 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 1200 0 0 {name=l100 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1200 0 0 {name=MN2na l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1170 0 0 {name=l101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 1230 0 0 {name=l102 sig_type=std_logic lab=n2_mid}
C {lab_pin.sym} 540 1200 0 0 {name=l103 sig_type=std_logic lab=resetb}
C {lab_pin.sym} 580 1200 0 0 {name=l104 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MN2nb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l105 sig_type=std_logic lab=n2_mid}
C {lab_pin.sym} 860 1230 0 0 {name=l106 sig_type=std_logic lab=avss}
C {lab_pin.sym} 820 1200 0 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 1200 0 0 {name=l108 sig_type=std_logic lab=avss}
