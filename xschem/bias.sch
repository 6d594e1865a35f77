v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Beta-multiplier bias} -400 -700 0 0 0.4 0.4 {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 -560 0 0 {name=p2 lab=ib2}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pdb}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=avdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=avss}
T {Core, K = 4, 10 uA per branch} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MP1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 -500 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -500 0 1 {name=l10 sig_type=std_logic lab=avdd}
T {L 4u so the mirror holds 0.1% over 0.6 V} 60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MP2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 380 -500 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -470 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -500 0 1 {name=l14 sig_type=std_logic lab=avdd}
T {diode, Vsg 1.26 V at 10 uA} 460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -270 0 1 {name=l17 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 -300 0 1 {name=l18 sig_type=std_logic lab=avss}
T {moderate inversion, dVgs 0.11 V across R1} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=M2a l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -300 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -270 0 1 {name=l21 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 420 -300 0 1 {name=l22 sig_type=std_logic lab=avss}
T {four copies of M1, K = 4} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M2b l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -270 0 1 {name=l25 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 720 -300 0 1 {name=l26 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=M2c l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 -300 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -270 0 1 {name=l29 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 1020 -300 0 1 {name=l30 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=M2d l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -300 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -270 0 1 {name=l33 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 1320 -300 0 1 {name=l34 sig_type=std_logic lab=avss}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=R1 w=1e-6 l=42u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -180 0 1 {name=l35 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 400 -120 0 1 {name=l36 sig_type=std_logic lab=avss}
T {11 kOhm rppd, low TC and 10% spread, sets 10 uA at tt} 460 -170 0 0 0.2 0.2 {}
T {vbp  1.74 < 2.04 < 2.30 V} -300 -200 0 0 0.2 0.2 {}
T {vbn  0.78 < 0.82 < 0.86 V} -300 -170 0 0 0.2 0.2 {}
T {Outputs} 1700 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MP3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -530 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -470 0 1 {name=l39 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1720 -500 0 1 {name=l40 sig_type=std_logic lab=avdd}
T {two copies of MP2, 20 uA into the OTA1 diode, to settle the 5.8 pF of gates on ib1 within a cycle} 1760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MP4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 -270 0 1 {name=l43 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1720 -300 0 1 {name=l44 sig_type=std_logic lab=avdd}
T {copy of MP2, 10 uA into the OTA2 diode} 1760 -320 0 0 0.2 0.2 {}
C {capa.sym} 2200 -500 0 0 {name=C2 m=1 value=30f}
C {lab_pin.sym} 2200 -530 0 1 {name=l45 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 2200 -470 0 1 {name=l46 sig_type=std_logic lab=avss}
T {wire to int1_core, 400 um of metal at 0.08 fF/um} 2240 -520 0 0 0.2 0.2 {}
C {capa.sym} 2200 -300 0 0 {name=C3 m=1 value=30f}
C {lab_pin.sym} 2200 -330 0 1 {name=l47 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 2200 -270 0 1 {name=l48 sig_type=std_logic lab=avss}
T {wire to int2_core, 400 um of metal at 0.08 fF/um} 2240 -320 0 0 0.2 0.2 {}
C {capa.sym} 1000 -500 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 1000 -530 0 1 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 -470 0 1 {name=l50 sig_type=std_logic lab=avss}
T {local wiring of vbp, 250 um at 0.08 fF/um} 1040 -520 0 0 0.2 0.2 {}
T {Start-up, latched by sense, no current once the core runs} 0 60 0 0 0.3 0.3 {}
T {sense  0 V in power-down, avdd once running} -300 250 0 0 0.2 0.2 {}
T {start  avdd until sense flips, then 0 V} -300 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MS1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l51 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 150 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 180 0 1 {name=l53 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 150 0 1 {name=l54 sig_type=std_logic lab=avdd}
T {quarter copy of the core, charges sense} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l55 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 350 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 380 0 1 {name=l57 sig_type=std_logic lab=avss}
C {lab_pin.sym} 20 350 0 1 {name=l58 sig_type=std_logic lab=avss}
T {clears sense in power-down} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 350 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 1 {name=l59 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 380 0 1 {name=l60 sig_type=std_logic lab=avss}
T {96 fF keeps sense low during a supply ramp} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 150 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 680 150 0 0 {name=l62 sig_type=std_logic lab=pd}
C {lab_pin.sym} 720 180 0 1 {name=l63 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 720 150 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {NOR of sense and pd} 760 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MS4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l65 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 680 300 0 0 {name=l66 sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 330 0 1 {name=l67 sig_type=std_logic lab=start}
C {lab_pin.sym} 720 300 0 1 {name=l68 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=MS5 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l69 sig_type=std_logic lab=start}
C {lab_pin.sym} 680 450 0 0 {name=l70 sig_type=std_logic lab=sense}
C {lab_pin.sym} 720 480 0 1 {name=l71 sig_type=std_logic lab=avss}
C {lab_pin.sym} 720 450 0 1 {name=l72 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 450 0 0 {name=MS6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l73 sig_type=std_logic lab=start}
C {lab_pin.sym} 980 450 0 0 {name=l74 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 480 0 1 {name=l75 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1020 450 0 1 {name=l76 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MS7 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l77 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 150 0 0 {name=l78 sig_type=std_logic lab=start}
C {lab_pin.sym} 1320 180 0 1 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 150 0 1 {name=l80 sig_type=std_logic lab=avss}
T {injects from vbp into vbn while start is high, about 4x overshoot for 30 ns} 1360 130 0 0 0.2 0.2 {}
T {Power-down clamps} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -20 700 0 0 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 730 0 1 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 700 0 1 {name=l84 sig_type=std_logic lab=avdd}
T {vbp to avdd, every PMOS off} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 700 0 0 {name=l86 sig_type=std_logic lab=pd}
C {lab_pin.sym} 520 730 0 1 {name=l87 sig_type=std_logic lab=avss}
C {lab_pin.sym} 520 700 0 1 {name=l88 sig_type=std_logic lab=avss}
T {vbn to avss, every NMOS off} 560 680 0 0 0.2 0.2 {}
