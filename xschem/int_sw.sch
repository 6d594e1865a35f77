v {xschem version=3.4.6 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=refp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=refn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=bpp}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=bpn}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=tpp}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=tpn}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=sump}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=sumn}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=outp}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=outn}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=p1}
C {ipin.sym} -600 20 0 0 {name=p15 lab=p1b}
C {ipin.sym} -600 50 0 0 {name=p16 lab=p1d}
C {ipin.sym} -600 80 0 0 {name=p17 lab=p1db}
C {ipin.sym} -600 110 0 0 {name=p18 lab=p2}
C {ipin.sym} -600 140 0 0 {name=p19 lab=p2b}
C {ipin.sym} -600 170 0 0 {name=p20 lab=p2d}
C {ipin.sym} -600 200 0 0 {name=p21 lab=p2db}
C {ipin.sym} -600 230 0 0 {name=p22 lab=dp}
C {ipin.sym} -600 260 0 0 {name=p23 lab=dpb}
C {ipin.sym} -600 290 0 0 {name=p24 lab=dn}
C {ipin.sym} -600 320 0 0 {name=p25 lab=dnb}
C {ipin.sym} -600 350 0 0 {name=p26 lab=rst}
C {ipin.sym} -600 380 0 0 {name=p27 lab=rstb}
C {iopin.sym} -600 410 0 0 {name=p28 lab=avdd}
C {iopin.sym} -600 440 0 0 {name=p29 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=S1Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_S1Pn_D lab=bpp}
C {lab_pin.sym} -20 0 0 1 {name=l_S1Pn_G lab=p1d}
C {lab_pin.sym} 20 30 0 0 {name=l_S1Pn_S lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l_S1Pn_B lab=avss}
T {input sampling, delayed phase 1} 40 40 0 0 0.2 0.2 {}
T {Every gate: NMOS 4/0.45 um beside PMOS 8/0.45 um. Minimum hv length for the least channel charge, widths set against the budget's 1 kOhm over 1.0 to 2.0 V at ss_cold, PMOS twice as wide for its lower mobility so that the gate's resistance stays flat across the range} -600 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=S1Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l_S1Pp_D lab=bpp}
C {lab_pin.sym} 380 0 0 1 {name=l_S1Pp_G lab=p1db}
C {lab_pin.sym} 420 -30 0 0 {name=l_S1Pp_S lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l_S1Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=S1Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_S1Nn_D lab=bpn}
C {lab_pin.sym} 780 0 0 1 {name=l_S1Nn_G lab=p1d}
C {lab_pin.sym} 820 30 0 0 {name=l_S1Nn_S lab=inn}
C {lab_pin.sym} 820 0 0 0 {name=l_S1Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=S1Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_S1Np_D lab=bpn}
C {lab_pin.sym} 1180 0 0 1 {name=l_S1Np_G lab=p1db}
C {lab_pin.sym} 1220 -30 0 0 {name=l_S1Np_S lab=inn}
C {lab_pin.sym} 1220 0 0 0 {name=l_S1Np_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=S2Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_S2Pn_D lab=tpp}
C {lab_pin.sym} 1580 0 0 1 {name=l_S2Pn_G lab=p1}
C {lab_pin.sym} 1620 30 0 0 {name=l_S2Pn_S lab=vcm}
C {lab_pin.sym} 1620 0 0 0 {name=l_S2Pn_B lab=avss}
T {top plate to vcm, early phase 1} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=S2Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l_S2Pp_D lab=tpp}
C {lab_pin.sym} 1980 0 0 1 {name=l_S2Pp_G lab=p1b}
C {lab_pin.sym} 2020 -30 0 0 {name=l_S2Pp_S lab=vcm}
C {lab_pin.sym} 2020 0 0 0 {name=l_S2Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=S2Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l_S2Nn_D lab=tpn}
C {lab_pin.sym} 2380 0 0 1 {name=l_S2Nn_G lab=p1}
C {lab_pin.sym} 2420 30 0 0 {name=l_S2Nn_S lab=vcm}
C {lab_pin.sym} 2420 0 0 0 {name=l_S2Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=S2Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l_S2Np_D lab=tpn}
C {lab_pin.sym} 2780 0 0 1 {name=l_S2Np_G lab=p1b}
C {lab_pin.sym} 2820 -30 0 0 {name=l_S2Np_S lab=vcm}
C {lab_pin.sym} 2820 0 0 0 {name=l_S2Np_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=S3Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l_S3Pn_D lab=tpp}
C {lab_pin.sym} -20 300 0 1 {name=l_S3Pn_G lab=p2}
C {lab_pin.sym} 20 330 0 0 {name=l_S3Pn_S lab=sump}
C {lab_pin.sym} 20 300 0 0 {name=l_S3Pn_B lab=avss}
T {top plate to summing node} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=S3Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l_S3Pp_D lab=tpp}
C {lab_pin.sym} 380 300 0 1 {name=l_S3Pp_G lab=p2b}
C {lab_pin.sym} 420 270 0 0 {name=l_S3Pp_S lab=sump}
C {lab_pin.sym} 420 300 0 0 {name=l_S3Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=S3Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l_S3Nn_D lab=tpn}
C {lab_pin.sym} 780 300 0 1 {name=l_S3Nn_G lab=p2}
C {lab_pin.sym} 820 330 0 0 {name=l_S3Nn_S lab=sumn}
C {lab_pin.sym} 820 300 0 0 {name=l_S3Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=S3Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l_S3Np_D lab=tpn}
C {lab_pin.sym} 1180 300 0 1 {name=l_S3Np_G lab=p2b}
C {lab_pin.sym} 1220 270 0 0 {name=l_S3Np_S lab=sumn}
C {lab_pin.sym} 1220 300 0 0 {name=l_S3Np_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=S4Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l_S4Pn_D lab=bpp}
C {lab_pin.sym} 1580 300 0 1 {name=l_S4Pn_G lab=dp}
C {lab_pin.sym} 1620 330 0 0 {name=l_S4Pn_S lab=refp}
C {lab_pin.sym} 1620 300 0 0 {name=l_S4Pn_B lab=avss}
T {DAC, y = 1} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=S4Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l_S4Pp_D lab=bpp}
C {lab_pin.sym} 1980 300 0 1 {name=l_S4Pp_G lab=dpb}
C {lab_pin.sym} 2020 270 0 0 {name=l_S4Pp_S lab=refp}
C {lab_pin.sym} 2020 300 0 0 {name=l_S4Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=S4Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l_S4Nn_D lab=bpn}
C {lab_pin.sym} 2380 300 0 1 {name=l_S4Nn_G lab=dp}
C {lab_pin.sym} 2420 330 0 0 {name=l_S4Nn_S lab=refn}
C {lab_pin.sym} 2420 300 0 0 {name=l_S4Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=S4Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l_S4Np_D lab=bpn}
C {lab_pin.sym} 2780 300 0 1 {name=l_S4Np_G lab=dpb}
C {lab_pin.sym} 2820 270 0 0 {name=l_S4Np_S lab=refn}
C {lab_pin.sym} 2820 300 0 0 {name=l_S4Np_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=S5Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_S5Pn_D lab=bpp}
C {lab_pin.sym} -20 600 0 1 {name=l_S5Pn_G lab=dn}
C {lab_pin.sym} 20 630 0 0 {name=l_S5Pn_S lab=refn}
C {lab_pin.sym} 20 600 0 0 {name=l_S5Pn_B lab=avss}
T {DAC, y = 0} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=S5Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l_S5Pp_D lab=bpp}
C {lab_pin.sym} 380 600 0 1 {name=l_S5Pp_G lab=dnb}
C {lab_pin.sym} 420 570 0 0 {name=l_S5Pp_S lab=refn}
C {lab_pin.sym} 420 600 0 0 {name=l_S5Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=S5Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l_S5Nn_D lab=bpn}
C {lab_pin.sym} 780 600 0 1 {name=l_S5Nn_G lab=dn}
C {lab_pin.sym} 820 630 0 0 {name=l_S5Nn_S lab=refp}
C {lab_pin.sym} 820 600 0 0 {name=l_S5Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=S5Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l_S5Np_D lab=bpn}
C {lab_pin.sym} 1180 600 0 1 {name=l_S5Np_G lab=dnb}
C {lab_pin.sym} 1220 570 0 0 {name=l_S5Np_S lab=refp}
C {lab_pin.sym} 1220 600 0 0 {name=l_S5Np_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=S6Pn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_S6Pn_D lab=outp}
C {lab_pin.sym} 1580 600 0 1 {name=l_S6Pn_G lab=rst}
C {lab_pin.sym} 1620 630 0 0 {name=l_S6Pn_S lab=sump}
C {lab_pin.sym} 1620 600 0 0 {name=l_S6Pn_B lab=avss}
T {reset across Ci} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=S6Pp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l_S6Pp_D lab=outp}
C {lab_pin.sym} 1980 600 0 1 {name=l_S6Pp_G lab=rstb}
C {lab_pin.sym} 2020 570 0 0 {name=l_S6Pp_S lab=sump}
C {lab_pin.sym} 2020 600 0 0 {name=l_S6Pp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=S6Nn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l_S6Nn_D lab=outn}
C {lab_pin.sym} 2380 600 0 1 {name=l_S6Nn_G lab=rst}
C {lab_pin.sym} 2420 630 0 0 {name=l_S6Nn_S lab=sumn}
C {lab_pin.sym} 2420 600 0 0 {name=l_S6Nn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=S6Np l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l_S6Np_D lab=outn}
C {lab_pin.sym} 2780 600 0 1 {name=l_S6Np_G lab=rstb}
C {lab_pin.sym} 2820 570 0 0 {name=l_S6Np_S lab=sumn}
C {lab_pin.sym} 2820 600 0 0 {name=l_S6Np_B lab=avdd}
