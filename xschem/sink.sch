v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cascoded NMOS pedestal sink, 1 x or 4 x 63 Iu} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=iout}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=vbs}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=vcs}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=rl}
C {ipin.sym} -400 -290 0 0 {name=p6 lab=rlb}

T {unit 1, always on} -400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -60 0 0 {name=MC1 l=1u w=10u ng=2 m=21 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l1 lab=iout}
C {lab_pin.sym} -320 -60 0 0 {name=l2 lab=vcs}
C {lab_pin.sym} -280 -30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} -280 -60 0 1 {name=l4 lab=vss}
T {Vov near 0.13 V; L = 1 um for output resistance} -250 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MB1 l=4u w=10u ng=2 m=84 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=vbs}
C {lab_pin.sym} -280 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 60 0 1 {name=l8 lab=vss}
T {5.25 x the vbs diode at 12 Iu; L = 4 um,
so the drift over 0.6 V to vdd - 1 V stays small} -250 50 0 0 0.2 0.2 {}

T {units 2 to 4, on in the high range} 100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -60 0 0 {name=MC2 l=1u w=10u ng=2 m=21 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l9 lab=iout}
C {lab_pin.sym} 180 -60 0 0 {name=l10 lab=cgn}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MB2 l=4u w=10u ng=2 m=84 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 180 60 0 0 {name=l14 lab=vbs}
C {lab_pin.sym} 220 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MC3 l=1u w=10u ng=2 m=21 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l17 lab=iout}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=cgn}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=s3}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MB3 l=4u w=10u ng=2 m=84 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=vbs}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -60 0 0 {name=MC4 l=1u w=10u ng=2 m=21 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l25 lab=iout}
C {lab_pin.sym} 580 -60 0 0 {name=l26 lab=cgn}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=s4}
C {lab_pin.sym} 620 -60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MB4 l=4u w=10u ng=2 m=84 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l29 lab=s4}
C {lab_pin.sym} 580 60 0 0 {name=l30 lab=vbs}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l32 lab=vss}

T {range switch on the cascode gates} 100 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 260 0 0 {name=MTP l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=vcs}
C {lab_pin.sym} 180 260 0 0 {name=l34 lab=rlb}
C {lab_pin.sym} 220 290 0 1 {name=l35 lab=cgn}
C {lab_pin.sym} 220 260 0 1 {name=l36 lab=vcs}
T {n-well on vcs: no body effect, so it passes vcs near 1 V} 250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 260 0 0 {name=MTN l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l37 lab=vcs}
C {lab_pin.sym} 480 260 0 0 {name=l38 lab=rl}
C {lab_pin.sym} 520 290 0 1 {name=l39 lab=cgn}
C {lab_pin.sym} 520 260 0 1 {name=l40 lab=vss}
T {NMOS half of the transmission gate} 550 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MPD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=cgn}
C {lab_pin.sym} 780 260 0 0 {name=l42 lab=rlb}
C {lab_pin.sym} 820 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l44 lab=vss}
T {holds the off cascodes at vss} 850 250 0 0 0.2 0.2 {}
T {output sink biases} -820 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 0 0 0 {name=Mbsc l=1u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=lb85 sig_type=std_logic lab=vbs}
C {lab_pin.sym} -780 30 0 1 {name=lb86 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -780 0 0 1 {name=lb87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 0 0 0 {name=lb88 sig_type=std_logic lab=vcs}
T {sink cascode copy, same density, so the bottom Vds match} -720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 200 0 0 {name=Mbs l=4u w=10u ng=2 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 1 {name=lb89 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -780 230 0 1 {name=lb90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 200 0 1 {name=lb91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 200 0 0 {name=lb92 sig_type=std_logic lab=vbs}
T {sink bottom copy at 12 Iu; m=16 against the sink unit's m=84 gives 63 Iu} -720 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 600 0 0 {name=Mcs l=1u w=10u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=lb93 sig_type=std_logic lab=vcs}
C {lab_pin.sym} -780 630 0 1 {name=lb94 sig_type=std_logic lab=ncs}
C {lab_pin.sym} -780 600 0 1 {name=lb95 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 600 0 0 {name=lb96 sig_type=std_logic lab=vcs}
T {sink cascode copy at the sink density} -720 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 800 0 0 {name=Rs w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 770 0 1 {name=lb97 sig_type=std_logic lab=ncs}
C {lab_pin.sym} -800 830 0 1 {name=lb98 sig_type=std_logic lab=vss}
T {8.6 kohm at 12 Iu puts the sink bottom at 0.30 V to 0.37 V, about Vdsat + 0.1 V
at 125 C, so MB keeps its output resistance at ff_hot} 2860 290 0 0 0.2 0.2 {}
