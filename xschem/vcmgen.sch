v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Common-mode reference} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=refp}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=refn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pdb}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MSW l=0.45u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l8 sig_type=std_logic lab=refp}
C {lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -470 0 1 {name=l10 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -500 0 1 {name=l11 sig_type=std_logic lab=refp}
T {opens the divider from refp while pd is high, Ron about 0.1 kOhm} 60 -520 0 0 0.2 0.2 {}
T {Divider, 4 x 2.5 kOhm, 100 uA from refp} 300 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -380 0 0 {name=R1 w=2e-6 l=18.4u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -410 0 1 {name=l12 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -350 0 1 {name=l13 sig_type=std_logic lab=mid_p}
T {Thevenin 2.5 kOhm, so vcm settles from refn in 0.3 us under the integrators' load and the reset current pulls it 5 mV at most} 80 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -280 0 0 {name=R2 w=2e-6 l=19.2u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -310 0 1 {name=l14 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 -250 0 1 {name=l15 sig_type=std_logic lab=vcm}
T {R1 is 0.8 um shorter to absorb the switch} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -180 0 0 {name=R3 w=2e-6 l=19.2u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -210 0 1 {name=l16 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 -150 0 1 {name=l17 sig_type=std_logic lab=mid_n}
T {same segments for ratio matching} 80 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -80 0 0 {name=R4 w=2e-6 l=19.2u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -110 0 1 {name=l18 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 20 -50 0 1 {name=l19 sig_type=std_logic lab=refn}
T {vcm  1.4997 < 1.5000 < 1.5001 V running in sdm_core} 300 -260 0 0 0.2 0.2 {}
T {Decoupling, 4 x 2.4 pF} 600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -500 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -530 0 1 {name=l20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 -470 0 1 {name=l21 sig_type=std_logic lab=avss}
T {a 5 fC kick moves vcm 0.5 mV} 640 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -500 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 -530 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 750 -470 0 1 {name=l23 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l24 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 -470 0 1 {name=l25 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1050 -500 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -530 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1050 -470 0 1 {name=l27 sig_type=std_logic lab=avss}
C {capa.sym} 600 -300 0 0 {name=C5 m=1 value=50f}
C {lab_pin.sym} 600 -330 0 1 {name=l28 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 600 -270 0 1 {name=l29 sig_type=std_logic lab=avss}
T {wire to both int_sw, 600 um at 0.08 fF/um} 640 -320 0 0 0.2 0.2 {}
T {Bottom plates (c1) on avss, so their substrate capacitance is shorted} 600 -200 0 0 0.2 0.2 {}
