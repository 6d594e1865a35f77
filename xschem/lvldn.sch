v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=dvdd}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=dvss}
T {avdd to dvdd level shifter} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1p l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {hv gate takes the full avdd swing} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=M1n l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 0 0 0 {name=l8 sig_type=std_logic lab=dvss}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=M2p l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 580 -30 0 0 {name=l10 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=dvdd}
T {drives one flop D pin, a few fF} 500 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M2n l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 30 0 0 {name=l14 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=inb}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=dvss}
