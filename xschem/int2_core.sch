v {xschem version=3.4.6 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=bpp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=bpn}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=tpp}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=tpn}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=sump}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=sumn}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=gatep}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=gaten}
C {opin.sym} -600 -160 0 0 {name=p9 lab=outp}
C {opin.sym} -600 -130 0 0 {name=p10 lab=outn}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=vcm}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=ib}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=p1}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=p1b}
C {ipin.sym} -600 20 0 0 {name=p15 lab=p2}
C {ipin.sym} -600 50 0 0 {name=p16 lab=p2b}
C {ipin.sym} -600 80 0 0 {name=p17 lab=rst}
C {ipin.sym} -600 110 0 0 {name=p18 lab=rstb}
C {ipin.sym} -600 140 0 0 {name=p19 lab=pd}
C {ipin.sym} -600 170 0 0 {name=p20 lab=pdb}
C {iopin.sym} -600 200 0 0 {name=p21 lab=avdd}
C {iopin.sym} -600 230 0 0 {name=p22 lab=avss}
C {iopin.sym} -600 260 0 0 {name=p23 lab=cmc}
C {opin.sym} -600 290 0 0 {name=p24 lab=cmref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MB0_D lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l_MB0_G lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l_MB0_S lab=avss}
C {lab_pin.sym} 20 0 0 0 {name=l_MB0_B lab=avss}
T {ib diode, sink density} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_MB1_D lab=vbp}
C {lab_pin.sym} 380 0 0 1 {name=l_MB1_G lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l_MB1_S lab=avss}
C {lab_pin.sym} 420 0 0 0 {name=l_MB1_B lab=avss}
T {10 uA to vbp diode} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_MB2_D lab=vcasp}
C {lab_pin.sym} 780 0 0 1 {name=l_MB2_G lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l_MB2_S lab=avss}
C {lab_pin.sym} 820 0 0 0 {name=l_MB2_B lab=avss}
T {10 uA to vcasp replica} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l_MB3_D lab=vbp}
C {lab_pin.sym} 1180 0 0 1 {name=l_MB3_G lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MB3_S lab=avdd}
C {lab_pin.sym} 1220 0 0 0 {name=l_MB3_B lab=avdd}
T {vbp diode, top-source density} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MB4 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_MB4_D lab=vcasn}
C {lab_pin.sym} 1580 0 0 1 {name=l_MB4_G lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l_MB4_S lab=avdd}
C {lab_pin.sym} 1620 0 0 0 {name=l_MB4_B lab=avdd}
T {10 uA to vcasn replica} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_MB5_D lab=vcasn}
C {lab_pin.sym} 1980 0 0 1 {name=l_MB5_G lab=vcasn}
C {lab_pin.sym} 2020 30 0 0 {name=l_MB5_S lab=rn}
C {lab_pin.sym} 2020 0 0 0 {name=l_MB5_B lab=avss}
T {cascode replica} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MB6 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l_MB6_D lab=rn}
C {lab_pin.sym} 2380 0 0 1 {name=l_MB6_G lab=vcasn}
C {lab_pin.sym} 2420 30 0 0 {name=l_MB6_S lab=avss}
C {lab_pin.sym} 2420 0 0 0 {name=l_MB6_B lab=avss}
T {sink replica, triode} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MB7 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l_MB7_D lab=vcasp}
C {lab_pin.sym} 2780 0 0 1 {name=l_MB7_G lab=vcasp}
C {lab_pin.sym} 2820 -30 0 0 {name=l_MB7_S lab=rp}
C {lab_pin.sym} 2820 0 0 0 {name=l_MB7_B lab=avdd}
T {cascode replica} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MB8 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l_MB8_D lab=rp}
C {lab_pin.sym} -20 300 0 1 {name=l_MB8_G lab=vcasp}
C {lab_pin.sym} 20 270 0 0 {name=l_MB8_S lab=avdd}
C {lab_pin.sym} 20 300 0 0 {name=l_MB8_B lab=avdd}
T {source replica, triode} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MT l=2u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l_MT_D lab=tail}
C {lab_pin.sym} 380 300 0 1 {name=l_MT_G lab=vbp}
C {lab_pin.sym} 420 270 0 0 {name=l_MT_S lab=avdd}
C {lab_pin.sym} 420 300 0 0 {name=l_MT_B lab=avdd}
T {tail 80 uA} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l_M1_D lab=foldp}
C {lab_pin.sym} 780 300 0 1 {name=l_M1_G lab=gatep}
C {lab_pin.sym} 820 270 0 0 {name=l_M1_S lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l_M1_B lab=tail}
T {input pair, offset 25 mV budget} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l_M2_D lab=foldn}
C {lab_pin.sym} 1180 300 0 1 {name=l_M2_G lab=gaten}
C {lab_pin.sym} 1220 270 0 0 {name=l_M2_S lab=tail}
C {lab_pin.sym} 1220 300 0 0 {name=l_M2_B lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MSp l=4u w=61.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l_MSp_D lab=foldp}
C {lab_pin.sym} 1580 300 0 1 {name=l_MSp_G lab=ib}
C {lab_pin.sym} 1620 330 0 0 {name=l_MSp_S lab=avss}
C {lab_pin.sym} 1620 300 0 0 {name=l_MSp_B lab=avss}
T {fold sink 60 uA} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MCp l=1u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l_MCp_D lab=outp}
C {lab_pin.sym} 1980 300 0 1 {name=l_MCp_G lab=vcasn}
C {lab_pin.sym} 2020 330 0 0 {name=l_MCp_S lab=foldp}
C {lab_pin.sym} 2020 300 0 0 {name=l_MCp_B lab=avss}
T {NMOS cascode 20 uA} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=MPp l=1u w=50u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l_MPp_D lab=outp}
C {lab_pin.sym} 2380 300 0 1 {name=l_MPp_G lab=vcasp}
C {lab_pin.sym} 2420 270 0 0 {name=l_MPp_S lab=topp}
C {lab_pin.sym} 2420 300 0 0 {name=l_MPp_B lab=avdd}
T {PMOS cascode 20 uA} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MQp l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l_MQp_D lab=topp}
C {lab_pin.sym} 2780 300 0 1 {name=l_MQp_G lab=cmc}
C {lab_pin.sym} 2820 270 0 0 {name=l_MQp_S lab=avdd}
C {lab_pin.sym} 2820 300 0 0 {name=l_MQp_B lab=avdd}
T {top source 20 uA, CMFB control} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSn l=4u w=61.8u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l_MSn_D lab=foldn}
C {lab_pin.sym} -20 600 0 1 {name=l_MSn_G lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l_MSn_S lab=avss}
C {lab_pin.sym} 20 600 0 0 {name=l_MSn_B lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MCn l=1u w=25u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l_MCn_D lab=outn}
C {lab_pin.sym} 380 600 0 1 {name=l_MCn_G lab=vcasn}
C {lab_pin.sym} 420 630 0 0 {name=l_MCn_S lab=foldn}
C {lab_pin.sym} 420 600 0 0 {name=l_MCn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPn l=1u w=50u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l_MPn_D lab=outn}
C {lab_pin.sym} 780 600 0 1 {name=l_MPn_G lab=vcasp}
C {lab_pin.sym} 820 570 0 0 {name=l_MPn_S lab=topn}
C {lab_pin.sym} 820 600 0 0 {name=l_MPn_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MQn l=2u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l_MQn_D lab=topn}
C {lab_pin.sym} 1180 600 0 1 {name=l_MQn_G lab=cmc}
C {lab_pin.sym} 1220 570 0 0 {name=l_MQn_S lab=avdd}
C {lab_pin.sym} 1220 600 0 0 {name=l_MQn_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l_MD0_D lab=ib}
C {lab_pin.sym} 1580 600 0 1 {name=l_MD0_G lab=pd}
C {lab_pin.sym} 1620 630 0 0 {name=l_MD0_S lab=avss}
C {lab_pin.sym} 1620 600 0 0 {name=l_MD0_B lab=avss}
T {pd pulls vbn low} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l_MD1_D lab=vcasn}
C {lab_pin.sym} 1980 600 0 1 {name=l_MD1_G lab=pd}
C {lab_pin.sym} 2020 630 0 0 {name=l_MD1_S lab=avss}
C {lab_pin.sym} 2020 600 0 0 {name=l_MD1_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l_MD2_D lab=vbp}
C {lab_pin.sym} 2380 600 0 1 {name=l_MD2_G lab=pdb}
C {lab_pin.sym} 2420 570 0 0 {name=l_MD2_S lab=avdd}
C {lab_pin.sym} 2420 600 0 0 {name=l_MD2_B lab=avdd}
T {pd pulls PMOS gates high} 2440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l_MD3_D lab=vcasp}
C {lab_pin.sym} 2780 600 0 1 {name=l_MD3_G lab=pdb}
C {lab_pin.sym} 2820 570 0 0 {name=l_MD3_S lab=avdd}
C {lab_pin.sym} 2820 600 0 0 {name=l_MD3_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_MD4_D lab=cmc}
C {lab_pin.sym} -20 900 0 1 {name=l_MD4_G lab=pdb}
C {lab_pin.sym} 20 870 0 0 {name=l_MD4_S lab=avdd}
C {lab_pin.sym} 20 900 0 0 {name=l_MD4_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MR0 l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l_MR0_D lab=cmref}
C {lab_pin.sym} 380 900 0 1 {name=l_MR0_G lab=cmref}
C {lab_pin.sym} 420 870 0 0 {name=l_MR0_S lab=avdd}
C {lab_pin.sym} 420 900 0 0 {name=l_MR0_B lab=avdd}
T {cmref diode, top-source density, 40 uA} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MR1 l=4u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l_MR1_D lab=cmref}
C {lab_pin.sym} 780 900 0 1 {name=l_MR1_G lab=ib}
C {lab_pin.sym} 820 930 0 0 {name=l_MR1_S lab=avss}
C {lab_pin.sym} 820 900 0 0 {name=l_MR1_B lab=avss}
T {40 uA slews cmc and the sense caps down from avdd within a cycle of wake-up} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MD5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l_MD5_D lab=cmref}
C {lab_pin.sym} 1180 900 0 1 {name=l_MD5_G lab=pdb}
C {lab_pin.sym} 1220 870 0 0 {name=l_MD5_S lab=avdd}
C {lab_pin.sym} 1220 900 0 0 {name=l_MD5_B lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CCp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l_CCp_c0 lab=cmc}
C {lab_pin.sym} 1600 930 0 0 {name=l_CCp_c1 lab=outp}
T {sense cap 300 fF, large against the gate load on cmc, so the release of rst moves the output CM by about the cmref replica error} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CRp model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l_CRp_c0 lab=rap}
C {lab_pin.sym} 2000 930 0 0 {name=l_CRp_c1 lab=rbp}
T {refresh cap 100 fF against switch charge on cmc} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=SApn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l_SApn_D lab=rbp}
C {lab_pin.sym} 2380 900 0 1 {name=l_SApn_G lab=p1}
C {lab_pin.sym} 2420 930 0 0 {name=l_SApn_S lab=outp}
C {lab_pin.sym} 2420 900 0 0 {name=l_SApn_B lab=avss}
T {refresh cap onto output in phase 1} 2440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=SApp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l_SApp_D lab=rbp}
C {lab_pin.sym} 2780 900 0 1 {name=l_SApp_G lab=p1b}
C {lab_pin.sym} 2820 870 0 0 {name=l_SApp_S lab=outp}
C {lab_pin.sym} 2820 900 0 0 {name=l_SApp_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=SBpp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l_SBpp_D lab=rap}
C {lab_pin.sym} 380 1200 0 1 {name=l_SBpp_G lab=p1b}
C {lab_pin.sym} 420 1170 0 0 {name=l_SBpp_S lab=cmc}
C {lab_pin.sym} 420 1200 0 0 {name=l_SBpp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=SCpn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l_SCpn_D lab=rbp}
C {lab_pin.sym} 780 1200 0 1 {name=l_SCpn_G lab=p2}
C {lab_pin.sym} 820 1230 0 0 {name=l_SCpn_S lab=vcm}
C {lab_pin.sym} 820 1200 0 0 {name=l_SCpn_B lab=avss}
T {recharged to vcm, cmref in phase 2; cmref side PMOS only, see below} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=SCpp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l_SCpp_D lab=rbp}
C {lab_pin.sym} 1180 1200 0 1 {name=l_SCpp_G lab=p2b}
C {lab_pin.sym} 1220 1170 0 0 {name=l_SCpp_S lab=vcm}
C {lab_pin.sym} 1220 1200 0 0 {name=l_SCpp_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=SDpp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l_SDpp_D lab=rap}
C {lab_pin.sym} 1980 1200 0 1 {name=l_SDpp_G lab=p2b}
C {lab_pin.sym} 2020 1170 0 0 {name=l_SDpp_S lab=cmref}
C {lab_pin.sym} 2020 1200 0 0 {name=l_SDpp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=SRpn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l_SRpn_D lab=outp}
C {lab_pin.sym} 2380 1200 0 1 {name=l_SRpn_G lab=rst}
C {lab_pin.sym} 2420 1230 0 0 {name=l_SRpn_S lab=vcm}
C {lab_pin.sym} 2420 1200 0 0 {name=l_SRpn_B lab=avss}
T {reset holds output at vcm; 4 um and 8 um to cut the drop of the OTA start-up current} 2440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=SRpp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l_SRpp_D lab=outp}
C {lab_pin.sym} 2780 1200 0 1 {name=l_SRpp_G lab=rstb}
C {lab_pin.sym} 2820 1170 0 0 {name=l_SRpp_S lab=vcm}
C {lab_pin.sym} 2820 1200 0 0 {name=l_SRpp_B lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CCn model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l_CCn_c0 lab=cmc}
C {lab_pin.sym} 0 1530 0 0 {name=l_CCn_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CRn model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l_CRn_c0 lab=ran}
C {lab_pin.sym} 400 1530 0 0 {name=l_CRn_c1 lab=rbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=SAnn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l_SAnn_D lab=rbn}
C {lab_pin.sym} 780 1500 0 1 {name=l_SAnn_G lab=p1}
C {lab_pin.sym} 820 1530 0 0 {name=l_SAnn_S lab=outn}
C {lab_pin.sym} 820 1500 0 0 {name=l_SAnn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=SAnp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l_SAnp_D lab=rbn}
C {lab_pin.sym} 1180 1500 0 1 {name=l_SAnp_G lab=p1b}
C {lab_pin.sym} 1220 1470 0 0 {name=l_SAnp_S lab=outn}
C {lab_pin.sym} 1220 1500 0 0 {name=l_SAnp_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=SBnp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l_SBnp_D lab=ran}
C {lab_pin.sym} 1980 1500 0 1 {name=l_SBnp_G lab=p1b}
C {lab_pin.sym} 2020 1470 0 0 {name=l_SBnp_S lab=cmc}
C {lab_pin.sym} 2020 1500 0 0 {name=l_SBnp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1500 0 0 {name=SCnn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 0 {name=l_SCnn_D lab=rbn}
C {lab_pin.sym} 2380 1500 0 1 {name=l_SCnn_G lab=p2}
C {lab_pin.sym} 2420 1530 0 0 {name=l_SCnn_S lab=vcm}
C {lab_pin.sym} 2420 1500 0 0 {name=l_SCnn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1500 0 0 {name=SCnp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 0 {name=l_SCnp_D lab=rbn}
C {lab_pin.sym} 2780 1500 0 1 {name=l_SCnp_G lab=p2b}
C {lab_pin.sym} 2820 1470 0 0 {name=l_SCnp_S lab=vcm}
C {lab_pin.sym} 2820 1500 0 0 {name=l_SCnp_B lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=SDnp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l_SDnp_D lab=ran}
C {lab_pin.sym} 380 1800 0 1 {name=l_SDnp_G lab=p2b}
C {lab_pin.sym} 420 1770 0 0 {name=l_SDnp_S lab=cmref}
C {lab_pin.sym} 420 1800 0 0 {name=l_SDnp_B lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=SRnn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l_SRnn_D lab=outn}
C {lab_pin.sym} 780 1800 0 1 {name=l_SRnn_G lab=rst}
C {lab_pin.sym} 820 1830 0 0 {name=l_SRnn_S lab=vcm}
C {lab_pin.sym} 820 1800 0 0 {name=l_SRnn_B lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=SRnp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l_SRnp_D lab=outn}
C {lab_pin.sym} 1180 1800 0 1 {name=l_SRnp_G lab=rstb}
C {lab_pin.sym} 1220 1770 0 0 {name=l_SRnp_S lab=vcm}
C {lab_pin.sym} 1220 1800 0 0 {name=l_SRnp_B lab=avdd}
T {reset presets the sense caps} 1640 1840 0 0 0.2 0.2 {}
T {cmc and cmref sit at 2.0 to 2.8 V, where an NMOS hardly conducts and its charge never cancels the PMOS charge, so the switches there are single 0.5 um PMOS} 1640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=SRCp l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l_SRCp_D lab=cmc}
C {lab_pin.sym} 1980 1800 0 1 {name=l_SRCp_G lab=rstb}
C {lab_pin.sym} 2020 1770 0 0 {name=l_SRCp_S lab=cmref}
C {lab_pin.sym} 2020 1800 0 0 {name=l_SRCp_B lab=avdd}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CSp1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l_CSp1_c0 lab=tpp}
C {lab_pin.sym} 0 2130 0 0 {name=l_CSp1_c1 lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 100 2100 0 0 {name=CSp2 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2070 0 0 {name=l_CSp2_c0 lab=tpp}
C {lab_pin.sym} 100 2130 0 0 {name=l_CSp2_c1 lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 200 2100 0 0 {name=CSp3 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2070 0 0 {name=l_CSp3_c0 lab=tpp}
C {lab_pin.sym} 200 2130 0 0 {name=l_CSp3_c1 lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 300 2100 0 0 {name=CSp4 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2070 0 0 {name=l_CSp4_c0 lab=tpp}
C {lab_pin.sym} 300 2130 0 0 {name=l_CSp4_c1 lab=bpp}
C {sg13g2_pr/cap_cmim.sym} 500 2100 0 0 {name=CIp1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l_CIp1_c0 lab=sump}
C {lab_pin.sym} 500 2130 0 0 {name=l_CIp1_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=CIp2 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l_CIp2_c0 lab=sump}
C {lab_pin.sym} 600 2130 0 0 {name=l_CIp2_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 700 2100 0 0 {name=CIp3 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2070 0 0 {name=l_CIp3_c0 lab=sump}
C {lab_pin.sym} 700 2130 0 0 {name=l_CIp3_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=CIp4 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l_CIp4_c0 lab=sump}
C {lab_pin.sym} 800 2130 0 0 {name=l_CIp4_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 900 2100 0 0 {name=CIp5 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l_CIp5_c0 lab=sump}
C {lab_pin.sym} 900 2130 0 0 {name=l_CIp5_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1000 2100 0 0 {name=CIp6 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 0 {name=l_CIp6_c0 lab=sump}
C {lab_pin.sym} 1000 2130 0 0 {name=l_CIp6_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1100 2100 0 0 {name=CIp7 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 2070 0 0 {name=l_CIp7_c0 lab=sump}
C {lab_pin.sym} 1100 2130 0 0 {name=l_CIp7_c1 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CIp8 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l_CIp8_c0 lab=sump}
C {lab_pin.sym} 1200 2130 0 0 {name=l_CIp8_c1 lab=outp}
T {Cs 1 pF as four 12.9 um units at 1.5 fF/um2, bottom plate (c1) on the input side} 0 2000 0 0 0.2 0.2 {}
T {Ci 2 pF as eight units, bottom plate on the output} 500 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CSn1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l_CSn1_c0 lab=tpn}
C {lab_pin.sym} 0 2430 0 0 {name=l_CSn1_c1 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 100 2400 0 0 {name=CSn2 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2370 0 0 {name=l_CSn2_c0 lab=tpn}
C {lab_pin.sym} 100 2430 0 0 {name=l_CSn2_c1 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=CSn3 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l_CSn3_c0 lab=tpn}
C {lab_pin.sym} 200 2430 0 0 {name=l_CSn3_c1 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=CSn4 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l_CSn4_c0 lab=tpn}
C {lab_pin.sym} 300 2430 0 0 {name=l_CSn4_c1 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 500 2400 0 0 {name=CIn1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 0 {name=l_CIn1_c0 lab=sumn}
C {lab_pin.sym} 500 2430 0 0 {name=l_CIn1_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CIn2 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l_CIn2_c0 lab=sumn}
C {lab_pin.sym} 600 2430 0 0 {name=l_CIn2_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 700 2400 0 0 {name=CIn3 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 700 2370 0 0 {name=l_CIn3_c0 lab=sumn}
C {lab_pin.sym} 700 2430 0 0 {name=l_CIn3_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=CIn4 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l_CIn4_c0 lab=sumn}
C {lab_pin.sym} 800 2430 0 0 {name=l_CIn4_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=CIn5 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l_CIn5_c0 lab=sumn}
C {lab_pin.sym} 900 2430 0 0 {name=l_CIn5_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1000 2400 0 0 {name=CIn6 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 0 {name=l_CIn6_c0 lab=sumn}
C {lab_pin.sym} 1000 2430 0 0 {name=l_CIn6_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1100 2400 0 0 {name=CIn7 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 0 {name=l_CIn7_c0 lab=sumn}
C {lab_pin.sym} 1100 2430 0 0 {name=l_CIn7_c1 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CIn8 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l_CIn8_c0 lab=sumn}
C {lab_pin.sym} 1200 2430 0 0 {name=l_CIn8_c1 lab=outn}
T {Ib 10 uA in, 0.80 < 0.88 < 0.95 V at ib} -600 400 0 0 0.25 0.25 {}
T {Bias nodes over corners, lowest < tt < highest, 10 uA into ib} -600 460 0 0 0.25 0.25 {}
T {vbp: 2.00 < 2.39 < 2.79 V} -600 500 0 0 0.2 0.2 {}
T {vcasp: 1.86 < 2.23 < 2.61 V} -600 530 0 0 0.2 0.2 {}
T {vcasn: 1.13 < 1.18 < 1.22 V} -600 560 0 0 0.2 0.2 {}
T {cmref: 2.00 < 2.39 < 2.79 V} -600 590 0 0 0.2 0.2 {}
T {cmc: 2.00 < 2.39 < 2.79 V} -600 620 0 0 0.2 0.2 {}
T {tail: 2.16 < 2.27 < 2.37 V} -600 650 0 0 0.2 0.2 {}
T {foldp, foldn: 0.34 < 0.36 < 0.39 V} -600 680 0 0 0.2 0.2 {}
