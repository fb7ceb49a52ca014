v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -660 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -630 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -570 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=vcn}
C {iopin.sym} -400 -510 0 0 {name=p6 lab=na}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=son0}
C {ipin.sym} -400 -450 0 0 {name=p8 lab=son1}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=son2}
C {ipin.sym} -400 -390 0 0 {name=p10 lab=son3}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=sont1}
C {ipin.sym} -400 -330 0 0 {name=p12 lab=sont2}
C {ipin.sym} -400 -300 0 0 {name=p13 lab=sont3}
C {ipin.sym} -400 -270 0 0 {name=p14 lab=soff0}
C {ipin.sym} -400 -240 0 0 {name=p15 lab=soff1}
C {ipin.sym} -400 -210 0 0 {name=p16 lab=soff2}
C {ipin.sym} -400 -180 0 0 {name=p17 lab=soff3}
C {ipin.sym} -400 -150 0 0 {name=p18 lab=sofft1}
C {ipin.sym} -400 -120 0 0 {name=p19 lab=sofft2}
C {ipin.sym} -400 -90 0 0 {name=p20 lab=sofft3}
T {bit 0, 1 unit} -60 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -40 0 0 {name=Mon0 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -70 0 1 {name=l1 sig_type=std_logic lab=na}
C {lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=son0}
C {lab_pin.sym} -40 -10 0 1 {name=l3 sig_type=std_logic lab=tail0}
C {lab_pin.sym} -40 -40 0 1 {name=l4 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -40 0 0 {name=Moff0 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -40 0 0 {name=l6 sig_type=std_logic lab=soff0}
C {lab_pin.sym} 240 -10 0 1 {name=l7 sig_type=std_logic lab=tail0}
C {lab_pin.sym} 240 -40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twin of the on switch} 330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=Mcascode0 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l9 sig_type=std_logic lab=tail0}
C {lab_pin.sym} -20 140 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 20 140 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 110 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=Msource0 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 110 260 0 0 0.2 0.2 {}
T {bit 1, 2 units} 580 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -40 0 0 {name=Mon1 l=0.6u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -70 0 1 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 560 -40 0 0 {name=l18 sig_type=std_logic lab=son1}
C {lab_pin.sym} 600 -10 0 1 {name=l19 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 600 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 690 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -40 0 0 {name=Moff1 l=0.6u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -40 0 0 {name=l22 sig_type=std_logic lab=soff1}
C {lab_pin.sym} 880 -10 0 1 {name=l23 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 880 -40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {twin of the on switch} 970 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 140 0 0 {name=Mcascode1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l25 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 620 140 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 660 170 0 1 {name=l27 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 660 140 0 1 {name=l28 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 750 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 280 0 0 {name=Msource1 l=10u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 250 0 1 {name=l29 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 620 280 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 310 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 280 0 1 {name=l32 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 750 260 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1220 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -40 0 0 {name=Mon2 l=0.6u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -70 0 1 {name=l33 sig_type=std_logic lab=na}
C {lab_pin.sym} 1200 -40 0 0 {name=l34 sig_type=std_logic lab=son2}
C {lab_pin.sym} 1240 -10 0 1 {name=l35 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1240 -40 0 1 {name=l36 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -40 0 0 {name=Moff2 l=0.6u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -40 0 0 {name=l38 sig_type=std_logic lab=soff2}
C {lab_pin.sym} 1520 -10 0 1 {name=l39 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1520 -40 0 1 {name=l40 sig_type=std_logic lab=vss}
T {twin of the on switch} 1610 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 140 0 0 {name=Mcascode2 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 110 0 1 {name=l41 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1260 140 0 0 {name=l42 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1300 170 0 1 {name=l43 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1300 140 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 1390 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 280 0 0 {name=Msource2 l=10u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 250 0 1 {name=l45 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1260 280 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1300 310 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 280 0 1 {name=l48 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 1390 260 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1860 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -40 0 0 {name=Mon3 l=0.6u w=1.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -70 0 1 {name=l49 sig_type=std_logic lab=na}
C {lab_pin.sym} 1840 -40 0 0 {name=l50 sig_type=std_logic lab=son3}
C {lab_pin.sym} 1880 -10 0 1 {name=l51 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1880 -40 0 1 {name=l52 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 1970 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -40 0 0 {name=Moff3 l=0.6u w=1.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -70 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -40 0 0 {name=l54 sig_type=std_logic lab=soff3}
C {lab_pin.sym} 2160 -10 0 1 {name=l55 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2160 -40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {twin of the on switch} 2250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 140 0 0 {name=Mcascode3 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 110 0 1 {name=l57 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 1900 140 0 0 {name=l58 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 170 0 1 {name=l59 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1940 140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 2030 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 280 0 0 {name=Msource3 l=10u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 250 0 1 {name=l61 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1900 280 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 280 0 1 {name=l64 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 2030 260 0 0 0.2 0.2 {}
T {cell t1, 16 units} 2500 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -40 0 0 {name=Mon_t1 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -70 0 1 {name=l65 sig_type=std_logic lab=na}
C {lab_pin.sym} 2480 -40 0 0 {name=l66 sig_type=std_logic lab=sont1}
C {lab_pin.sym} 2520 -10 0 1 {name=l67 sig_type=std_logic lab=tail_t1}
C {lab_pin.sym} 2520 -40 0 1 {name=l68 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 2610 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -40 0 0 {name=Moff_t1 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -70 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2760 -40 0 0 {name=l70 sig_type=std_logic lab=sofft1}
C {lab_pin.sym} 2800 -10 0 1 {name=l71 sig_type=std_logic lab=tail_t1}
C {lab_pin.sym} 2800 -40 0 1 {name=l72 sig_type=std_logic lab=vss}
T {twin of the on switch} 2890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 140 0 0 {name=Mcascode_t1 l=1u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 110 0 1 {name=l73 sig_type=std_logic lab=tail_t1}
C {lab_pin.sym} 2540 140 0 0 {name=l74 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 170 0 1 {name=l75 sig_type=std_logic lab=bottom_t1}
C {lab_pin.sym} 2580 140 0 1 {name=l76 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 2670 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 280 0 0 {name=Msource_t1 l=10u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 250 0 1 {name=l77 sig_type=std_logic lab=bottom_t1}
C {lab_pin.sym} 2540 280 0 0 {name=l78 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2580 310 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 280 0 1 {name=l80 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 2670 260 0 0 0.2 0.2 {}
T {cell t2, 16 units} 3140 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -40 0 0 {name=Mon_t2 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 -70 0 1 {name=l81 sig_type=std_logic lab=na}
C {lab_pin.sym} 3120 -40 0 0 {name=l82 sig_type=std_logic lab=sont2}
C {lab_pin.sym} 3160 -10 0 1 {name=l83 sig_type=std_logic lab=tail_t2}
C {lab_pin.sym} 3160 -40 0 1 {name=l84 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 3250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 -40 0 0 {name=Moff_t2 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 -70 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 -40 0 0 {name=l86 sig_type=std_logic lab=sofft2}
C {lab_pin.sym} 3440 -10 0 1 {name=l87 sig_type=std_logic lab=tail_t2}
C {lab_pin.sym} 3440 -40 0 1 {name=l88 sig_type=std_logic lab=vss}
T {twin of the on switch} 3530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 140 0 0 {name=Mcascode_t2 l=1u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 110 0 1 {name=l89 sig_type=std_logic lab=tail_t2}
C {lab_pin.sym} 3180 140 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3220 170 0 1 {name=l91 sig_type=std_logic lab=bottom_t2}
C {lab_pin.sym} 3220 140 0 1 {name=l92 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 3310 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 280 0 0 {name=Msource_t2 l=10u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 250 0 1 {name=l93 sig_type=std_logic lab=bottom_t2}
C {lab_pin.sym} 3180 280 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 310 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 280 0 1 {name=l96 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 3310 260 0 0 0.2 0.2 {}
T {cell t3, 16 units} 4420 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -40 0 0 {name=Mon_t3 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 -70 0 1 {name=lt3_81 sig_type=std_logic lab=na}
C {lab_pin.sym} 4400 -40 0 0 {name=lt3_82 sig_type=std_logic lab=sont3}
C {lab_pin.sym} 4440 -10 0 1 {name=lt3_83 sig_type=std_logic lab=tail_t3}
C {lab_pin.sym} 4440 -40 0 1 {name=lt3_84 sig_type=std_logic lab=vss}
T {about 2 fF of gate per unit} 4530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -40 0 0 {name=Moff_t3 l=0.6u w=1.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -70 0 1 {name=lt3_85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4680 -40 0 0 {name=lt3_86 sig_type=std_logic lab=sofft3}
C {lab_pin.sym} 4720 -10 0 1 {name=lt3_87 sig_type=std_logic lab=tail_t3}
C {lab_pin.sym} 4720 -40 0 1 {name=lt3_88 sig_type=std_logic lab=vss}
T {twin of the on switch} 4810 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 140 0 0 {name=Mcascode_t3 l=1u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 110 0 1 {name=lt3_89 sig_type=std_logic lab=tail_t3}
C {lab_pin.sym} 4460 140 0 0 {name=lt3_90 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4500 170 0 1 {name=lt3_91 sig_type=std_logic lab=bottom_t3}
C {lab_pin.sym} 4500 140 0 1 {name=lt3_92 sig_type=std_logic lab=vss}
T {unit density, Vdsat near 0.2 V} 4590 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 280 0 0 {name=Msource_t3 l=10u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 250 0 1 {name=lt3_93 sig_type=std_logic lab=bottom_t3}
C {lab_pin.sym} 4460 280 0 0 {name=lt3_94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4500 310 0 1 {name=lt3_95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 280 0 1 {name=lt3_96 sig_type=std_logic lab=vss}
T {20 um2 for 0.6 % sigma, as bias input} 4590 260 0 0 0.2 0.2 {}
T {pedestal, 63 units} 5060 -170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5060 -40 0 0 {name=Mpedestal_switch l=0.6u w=1.5u ng=1 m=63 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5080 -70 0 1 {name=l97 sig_type=std_logic lab=na}
C {lab_pin.sym} 5040 -40 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5080 -10 0 1 {name=l99 sig_type=std_logic lab=tail_pedestal}
C {lab_pin.sym} 5080 -40 0 1 {name=l100 sig_type=std_logic lab=vss}
T {copies the bits' tail bias} 5170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 140 0 0 {name=Mpedestal_cascode l=1u w=2u ng=1 m=63 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 110 0 1 {name=l101 sig_type=std_logic lab=tail_pedestal}
C {lab_pin.sym} 5100 140 0 0 {name=l102 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 5140 170 0 1 {name=l103 sig_type=std_logic lab=bottom_pedestal}
C {lab_pin.sym} 5140 140 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same density as the bits} 5230 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5120 280 0 0 {name=Mpedestal_source l=10u w=2u ng=1 m=63 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5140 250 0 1 {name=l105 sig_type=std_logic lab=bottom_pedestal}
C {lab_pin.sym} 5100 280 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5140 310 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5140 280 0 1 {name=l108 sig_type=std_logic lab=vss}
T {same unit as the bits} 5230 260 0 0 0.2 0.2 {}
T {vcn must be decoupled at the bias block. With na near vdd - 1.35 V a full-scale step moves
about 14 fC onto vcn, and an undecoupled diode bias turns that into a 10 ns settling tail.} -400 420 0 0 0.3 0.3 {}
T {reference diode of the input mirror, matched to the cells} -60 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -800 0 0 {name=Minc l=1u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -830 0 1 {name=lr1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -40 -770 0 1 {name=lr2 sig_type=std_logic lab=nin}
C {lab_pin.sym} -40 -800 0 1 {name=lr3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -800 0 0 {name=lr4 sig_type=std_logic lab=vcn}
T {unit cascode x16, same density as the array} 20 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -600 0 0 {name=Min l=10u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -630 0 1 {name=lr5 sig_type=std_logic lab=nin}
C {lab_pin.sym} -40 -570 0 1 {name=lr6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -600 0 1 {name=lr7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -600 0 0 {name=lr8 sig_type=std_logic lab=vbn}
T {16 unit source devices, sets vbn for 16 Iu} 20 -610 0 0 0.2 0.2 {}
