v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vcn}
C {opin.sym} -400 -450 0 0 {name=p6 lab=vcp}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vbs}
C {opin.sym} -400 -390 0 0 {name=p8 lab=vcs}
T {ibias: reference mirror and bias rails of the current-steering DAC} -400 -700 0 0 0.35 0.35 {}
T {input resistor and vcn} -20 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=Rref w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=vbn}
T {10 kohm, keeps the pin apart from the vbn rail} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=Mcnc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 -270 0 1 {name=l4 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=vcn}
T {cascode replica, diode} 80 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=Mcnb l=34u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l7 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=vcn}
T {triode; L sets the unit Vds near Vdsat + 0.25 V (runs in triode by design)} 80 -110 0 0 0.16 0.16 {}
T {NMOS copies of vbn: one row of 2u/10u units, named by column (c1 to c15), dummies at both ends in the layout} -20 60 0 0 0.3 0.3 {}
T {The units stay at the array's 2 um width: a 4 um unit carries 3.6 % to 4.8 % more than two 2 um units over the corners, so wider units would move every copy} -20 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 250 0 0 {name=Mnr_c1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l11 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 280 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 250 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 250 0 0 {name=l14 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 60 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 250 0 0 {name=Mnr_c2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 600 280 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 250 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 250 0 0 {name=l18 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 660 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 250 0 0 {name=Mnr_c3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1200 280 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 250 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 250 0 0 {name=l22 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 1260 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 250 0 0 {name=Mnr_c4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 220 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1800 280 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 250 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 250 0 0 {name=l26 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 1860 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 250 0 0 {name=Mnr_c5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 220 0 1 {name=l27 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2400 280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 250 0 0 {name=l30 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 2460 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 410 0 0 {name=Mnr_c6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 380 0 1 {name=l31 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 440 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 410 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 410 0 0 {name=l34 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 60 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 410 0 0 {name=Mnv_c7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 380 0 1 {name=l35 sig_type=std_logic lab=nv}
C {lab_pin.sym} 600 440 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 410 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 410 0 0 {name=l38 sig_type=std_logic lab=vbn}
T {vcn feed, 1 Iu into Mpv through Mnvd; uncascoded, so vcn follows vbn alone} 660 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 410 0 0 {name=Mnp_c8 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 380 0 1 {name=l39 sig_type=std_logic lab=np}
C {lab_pin.sym} 1200 440 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 410 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 410 0 0 {name=l42 sig_type=std_logic lab=vbn}
T {master feed, 1 Iu into the PMOS master; at the row's centre} 1260 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 410 0 0 {name=Mnq_c9 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 380 0 1 {name=l43 sig_type=std_logic lab=nq}
C {lab_pin.sym} 1800 440 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 410 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 410 0 0 {name=l46 sig_type=std_logic lab=vbn}
T {vcq feed, 1 Iu} 1860 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 410 0 0 {name=Mnr_c10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 380 0 1 {name=l47 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2400 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 410 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 410 0 0 {name=l50 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 2460 400 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 570 0 0 {name=Mnr_c11 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 540 0 1 {name=l51 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 570 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 570 0 0 {name=l54 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 60 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 570 0 0 {name=Mnr_c12 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 540 0 1 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 600 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 570 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 570 0 0 {name=l58 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 660 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 570 0 0 {name=Mnr_c13 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 540 0 1 {name=l59 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1200 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 570 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 570 0 0 {name=l62 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 1260 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 570 0 0 {name=Mnr_c14 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 540 0 1 {name=l63 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1800 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 570 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 570 0 0 {name=l66 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 1860 560 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 570 0 0 {name=Mnr_c15 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 540 0 1 {name=l67 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2400 600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 570 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 570 0 0 {name=l70 sig_type=std_logic lab=vbn}
T {twelfth of the vcp feed: the array's 2u/10u unit, 1 Iu} 2460 560 0 0 0.16 0.16 {}
T {Mnr: 12 Iu keep the vcp time constant near 0.3 us; uncascoded for headroom at 2.7 V} -20 780 0 0 0.2 0.2 {}
T {cascodes of the unit feeds} -20 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=Mnpc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1130 0 1 {name=l72 sig_type=std_logic lab=np}
C {lab_pin.sym} 20 1100 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l74 sig_type=std_logic lab=vcn}
T {unit cascode, same density as the array's} 80 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=Mnqc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l75 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 20 1330 0 1 {name=l76 sig_type=std_logic lab=nq}
C {lab_pin.sym} 20 1300 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l78 sig_type=std_logic lab=vcn}
T {unit cascode} 80 1290 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1100 0 0 {name=Mnvd l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l200 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1220 1130 0 1 {name=l201 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1220 1100 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l203 sig_type=std_logic lab=pv}
T {diode under Mpv, unit cascode size: drops Mnv's drain a Vgs below pv, nearer the master feed's Vds} 1280 1090 0 0 0.16 0.16 {}
T {Its gate is not at vcn, since a cascode at vcn would make vcn's feed depend on vcn and give it a state} 1280 1110 0 0 0.16 0.16 {}
T {with no current. Straight on pv, Mnv ran 1.14 % over the master feed at ff_cold (copy_current, extracted)} 1280 1130 0 0 0.16 0.16 {}
T {PMOS copies of vbp: one row, named by column (c1 to c13), dummies at both ends in the layout} 3180 -620 0 0 0.3 0.3 {}
T {Mpa1 and Mpa2 take 6 units each, 2 Iu a unit: 12 Iu from 6 fingers instead of 12. A unit of twice the master's width} 3180 -580 0 0 0.2 0.2 {}
T {carries 0.3 % to 0.7 % less than two 8 um units over the corners, so it is drawn 16.08 um wide, 0.5 % over, which centres tt} 3180 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=Mpa1_c1 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -370 0 1 {name=l80 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 3220 -400 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -400 0 0 {name=l82 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 3280 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -400 0 0 {name=Mpa2_c2 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -430 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -370 0 1 {name=l84 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3820 -400 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -400 0 0 {name=l86 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 3880 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -400 0 0 {name=Mpa1_c3 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -370 0 1 {name=l88 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 4420 -400 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -400 0 0 {name=l90 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 4480 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -400 0 0 {name=Mpa2_c4 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -430 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -370 0 1 {name=l92 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 5020 -400 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 -400 0 0 {name=l94 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 5080 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -400 0 0 {name=Mpa2_c5 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -430 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 -370 0 1 {name=l96 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 5620 -400 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 -400 0 0 {name=l98 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 5680 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -240 0 0 {name=Mpa1_c6 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -210 0 1 {name=l100 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 3220 -240 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -240 0 0 {name=l102 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 3280 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -240 0 0 {name=Mpa0_c7 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -270 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -210 0 1 {name=l104 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 3820 -240 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -240 0 0 {name=l106 sig_type=std_logic lab=vbp}
T {master: W/L 2 at 1 Iu, long for matching; at the row's centre} 3880 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -240 0 0 {name=Mpa1_c8 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -210 0 1 {name=l108 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 4420 -240 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -240 0 0 {name=l110 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 4480 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -240 0 0 {name=Mpa2_c9 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -270 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -210 0 1 {name=l112 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 5020 -240 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4980 -240 0 0 {name=l114 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 5080 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -240 0 0 {name=Mpa2_c10 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -270 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 -210 0 1 {name=l116 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 5620 -240 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5580 -240 0 0 {name=l118 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 5680 -250 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -80 0 0 {name=Mpa1_c11 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -110 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -50 0 1 {name=l120 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 3220 -80 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 -80 0 0 {name=l122 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 3280 -90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -80 0 0 {name=Mpa2_c12 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -110 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 -50 0 1 {name=l124 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3820 -80 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3780 -80 0 0 {name=l126 sig_type=std_logic lab=vbp}
T {sixth of the vcs copy: 16.08u/4u, 2 Iu} 3880 -90 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -80 0 0 {name=Mpa1_c13 l=4u w=16.08u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -110 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 -50 0 1 {name=l128 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 4420 -80 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4380 -80 0 0 {name=l130 sig_type=std_logic lab=vbp}
T {sixth of the vbs copy: 16.08u/4u, 2 Iu} 4480 -90 0 0 0.16 0.16 {}
T {Mpa1: 12 Iu into the vbs stack, which carries the sink's 13000 um2 of bottom gates} 3180 100 0 0 0.2 0.2 {}
T {Mpa2: 12 Iu into the vcs replica, which charges its 45 pF at start-up} 3180 130 0 0 0.2 0.2 {}
T {PMOS cascodes, vcq and the vcn feed} 3180 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 500 0 0 {name=Mpc0 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 470 0 1 {name=l131 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 3220 530 0 1 {name=l132 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3220 500 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 500 0 0 {name=l134 sig_type=std_logic lab=vcq}
T {cascode of the master, gate at its own cascode drain} 3280 490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 700 0 0 {name=Mpc1 l=1u w=96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l135 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 3220 730 0 1 {name=l136 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 3220 700 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 700 0 0 {name=l138 sig_type=std_logic lab=vcq}
T {one wide finger: same W and L as twelve 8u/1u cascodes, so pa1 sits where pa0 does; needs no matching} 3280 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 900 0 0 {name=Mpc2 l=1u w=96u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=l139 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3220 930 0 1 {name=l140 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 3220 900 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 900 0 0 {name=l142 sig_type=std_logic lab=vcq}
T {one wide finger, as Mpc1} 3280 890 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1100 0 0 {name=Mq l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1130 0 1 {name=l144 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 3220 1100 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 1100 0 0 {name=l146 sig_type=std_logic lab=vcq}
T {narrow diode, holds Mpa about 0.12 V above Vdsat} 3280 1090 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 500 0 0 {name=Mpv l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 530 0 1 {name=l148 sig_type=std_logic lab=pv}
C {lab_pin.sym} 4020 500 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 500 0 0 {name=l150 sig_type=std_logic lab=pv}
T {diode of the vcn feed, same W/L as the master; uncascoded: a few % of 1 Iu moves vcn by mV only} 4080 490 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 700 0 0 {name=Mpv2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 730 0 1 {name=l152 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 4020 700 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 700 0 0 {name=l154 sig_type=std_logic lab=pv}
T {1 x Mpv, 1 Iu into the vcn stack} 4080 690 0 0 0.16 0.16 {}
T {vcp} 3980 880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4000 1000 0 0 {name=Rp w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 970 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4000 1030 0 1 {name=l156 sig_type=std_logic lab=sp}
T {10 kohm at 12 Iu, 0.39 V stands for the M1 drop of the output mirror} 4060 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1200 0 0 {name=M3r l=0.75u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 1 {name=l157 sig_type=std_logic lab=sp}
C {lab_pin.sym} 4020 1230 0 1 {name=l158 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4020 1200 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 1200 0 0 {name=l160 sig_type=std_logic lab=vcp}
T {M3 copy at 2.5 uA/um, i.e. 300 uA in the output mirror; one finger, since it needs no matching} 4080 1190 0 0 0.16 0.16 {}
T {decoupling: each MIM at most 5625 um2 (MIM.g), the totals of each net as before} -20 1500 0 0 0.3 0.3 {}
T {vcp to vdd, 30 pF in four 60.75 um x 81 um plates, so a range change moves it under 40 mV with the 0.75 um cascode gates} -20 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1650 0 0 {name=Cvcp0 model=cap_cmim w=60.75e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1620 0 1 {name=l161 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 1680 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1650 0 0 {name=Cvcp1 model=cap_cmim w=60.75e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1620 0 1 {name=l163 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 200 1680 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 1650 0 0 {name=Cvcp2 model=cap_cmim w=60.75e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1620 0 1 {name=l165 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 1680 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 1650 0 0 {name=Cvcp3 model=cap_cmim w=60.75e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1620 0 1 {name=l167 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 600 1680 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {vcs to vss, 45 pF in six 50 um x 100 um plates, so a range change moves it under 40 mV (28 mV at tt)} 900 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 920 1650 0 0 {name=Cvcs0 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l169 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 920 1680 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1120 1650 0 0 {name=Cvcs1 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1620 0 1 {name=l171 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1120 1680 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 1650 0 0 {name=Cvcs2 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1620 0 1 {name=l173 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1320 1680 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1520 1650 0 0 {name=Cvcs3 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 1 {name=l175 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1520 1680 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1720 1650 0 0 {name=Cvcs4 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 1620 0 1 {name=l177 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1720 1680 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1650 0 0 {name=Cvcs5 model=cap_cmim w=50e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1620 0 1 {name=l179 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1920 1680 0 1 {name=l180 sig_type=std_logic lab=vss}
T {vcn to vss, 4.6 pF; code steps kick it by about 14 fC} -20 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1850 0 0 {name=Cvcn0 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1820 0 1 {name=l181 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 0 1880 0 1 {name=l182 sig_type=std_logic lab=vss}
T {vbn to vss, 7.35 pF} 400 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1850 0 0 {name=Cvbn0 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l183 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 1880 0 1 {name=l184 sig_type=std_logic lab=vss}
T {vbs to vss, 7.35 pF} 800 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 1850 0 0 {name=Cvbs0 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1820 0 1 {name=l185 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 820 1880 0 1 {name=l186 sig_type=std_logic lab=vss}
