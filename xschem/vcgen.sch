v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica vc generator: bias currents of MRD and MRO, unity-gain OTA onto vc} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=vcn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=nr}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=nro}
C {opin.sym} -400 -260 0 0 {name=p7 lab=vc}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=vfb}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=rl}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=rlb}
T {replica currents} -400 -120 0 0 0.3 0.3 {}
T {MRD carries 9 Iu in both ranges: 2 Iu fixed on nr, 5 Iu fixed on nro,
and 2 Iu steered to nro in the low range and to nr in the high range.
The low range takes the larger MRO current, so its r is 1.18 times lower:
with the off units on node A it peaks more at the same r} -400 -90 0 0 0.2 0.2 {}
T {unit cells of the array (2 um / 10 um at vbn), one instance a unit so that each carries its own
mismatch draw, named by their column in the drawn row: 4 4 4 2 3 1 2 4 2 4 2 1 3 2 4 4 4.
The row is symmetric about column 9; MN1 and MN3, which r rests on, sit next to each other in distance
from the middle. MN1 2 Iu on nr, MN2 5 Iu on nro, MN3 2 Iu steered, MN4 8 Iu for the OTA bias} -400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 420 0 0 {name=MN4_c1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 390 0 1 {name=l1 lab=a4}
C {lab_pin.sym} -320 420 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} -280 450 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 420 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 420 0 0 {name=MN4_c2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 390 0 1 {name=l5 lab=a4}
C {lab_pin.sym} -200 420 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -160 450 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -160 420 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 420 0 0 {name=MN4_c3 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 390 0 1 {name=l9 lab=a4}
C {lab_pin.sym} -80 420 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} -40 450 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -40 420 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 420 0 0 {name=MN2_c4 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 390 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 40 420 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 80 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 420 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 420 0 0 {name=MN3_c5 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 200 390 0 1 {name=l17 lab=s3}
C {lab_pin.sym} 160 420 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 200 450 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 200 420 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 420 0 0 {name=MN1_c6 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 1 {name=l21 lab=a1}
C {lab_pin.sym} 280 420 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 420 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 0 {name=MN2_c7 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 1 {name=l25 lab=a2}
C {lab_pin.sym} 400 420 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 440 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 440 420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 420 0 0 {name=MN4_c8 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 390 0 1 {name=l29 lab=a4}
C {lab_pin.sym} 520 420 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 560 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 560 420 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 420 0 0 {name=MN2_c9 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 390 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 640 420 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 680 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 680 420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=MN4_c10 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 1 {name=l37 lab=a4}
C {lab_pin.sym} 760 420 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 800 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MN2_c11 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l41 lab=a2}
C {lab_pin.sym} 880 420 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 920 450 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 420 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 420 0 0 {name=MN1_c12 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l45 lab=a1}
C {lab_pin.sym} 1000 420 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1040 450 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1040 420 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 420 0 0 {name=MN3_c13 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 1 {name=l49 lab=s3}
C {lab_pin.sym} 1120 420 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1160 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1160 420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 420 0 0 {name=MN2_c14 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 1 {name=l53 lab=a2}
C {lab_pin.sym} 1240 420 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1280 450 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 420 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 420 0 0 {name=MN4_c15 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l57 lab=a4}
C {lab_pin.sym} 1360 420 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1400 450 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1400 420 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 420 0 0 {name=MN4_c16 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 1 {name=l61 lab=a4}
C {lab_pin.sym} 1480 420 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 1520 450 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 420 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 420 0 0 {name=MN4_c17 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 390 0 1 {name=l65 lab=a4}
C {lab_pin.sym} 1600 420 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1640 450 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1640 420 0 1 {name=l68 lab=vss}
T {cascodes, one finger each} -400 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l69 lab=nr}
C {lab_pin.sym} -320 60 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} -280 90 0 1 {name=l71 lab=a1}
C {lab_pin.sym} -280 60 0 1 {name=l72 lab=vss}
T {2 Iu at the array cascodes' 2 um a unit,
so a1 sits where the array units' drains do} -250 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MC2 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l73 lab=nro}
C {lab_pin.sym} 80 60 0 0 {name=l74 lab=vcn}
C {lab_pin.sym} 120 90 0 1 {name=l75 lab=a2}
C {lab_pin.sym} 120 60 0 1 {name=l76 lab=vss}
T {5 Iu at 4 um a unit: nro falls to 0.50 V at ss_cold in the low range,
below what MN2 and a saturated cascode need, so MC2 runs in triode there;
twice the density's width keeps its drop at 16 mV} 150 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MC4 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l77 lab=vbp}
C {lab_pin.sym} 580 60 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 620 90 0 1 {name=l79 lab=a4}
C {lab_pin.sym} 620 60 0 1 {name=l80 lab=vss}
T {8 Iu at the array cascodes' 2 um a unit} 650 50 0 0 0.2 0.2 {}
T {range steering} -400 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 640 0 0 {name=MSA l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 610 0 1 {name=l81 lab=nro}
C {lab_pin.sym} -320 640 0 0 {name=l82 lab=ga}
C {lab_pin.sym} -280 670 0 1 {name=l83 lab=s3}
C {lab_pin.sym} -280 640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 640 0 0 {name=MSB l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 610 0 1 {name=l85 lab=nr}
C {lab_pin.sym} -120 640 0 0 {name=l86 lab=gb}
C {lab_pin.sym} -80 670 0 1 {name=l87 lab=s3}
C {lab_pin.sym} -80 640 0 1 {name=l88 lab=vss}
T {steering pair, and MN3's cascode: the on side's gate sits at vcn, so s3 sits near a1
in the high range and 16 mV under nro in the low range, where the pair runs in triode.
At 4 um a unit like MC2; gates at rl or rlb (vlow, 1.22 V at ss_cold) left MN3 in triode} -50 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 760 0 0 {name=MIA l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l89 lab=vcn}
C {lab_pin.sym} 280 760 0 0 {name=l90 lab=gb}
C {lab_pin.sym} 320 790 0 1 {name=l91 lab=ga}
C {lab_pin.sym} 320 760 0 1 {name=l92 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 760 0 0 {name=MIC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 730 0 1 {name=l93 lab=vcn}
C {lab_pin.sym} 480 760 0 0 {name=l94 lab=ga}
C {lab_pin.sym} 520 790 0 1 {name=l95 lab=gb}
C {lab_pin.sym} 520 760 0 1 {name=l96 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=MIB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 1 {name=l97 lab=ga}
C {lab_pin.sym} 280 880 0 0 {name=l98 lab=rl}
C {lab_pin.sym} 320 910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 880 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 880 0 0 {name=MID l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 850 0 1 {name=l101 lab=gb}
C {lab_pin.sym} 480 880 0 0 {name=l102 lab=rlb}
C {lab_pin.sym} 520 910 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 880 0 1 {name=l104 lab=vss}
T {level shift of rl and rlb from vlow to vcn: cross-coupled, so no current flows
from vcn once it has flipped; long pull-ups (2 um) that the 2 um / 0.6 um pull-downs
overcome with their gates at vlow. Well on vcn} 550 860 0 0 0.2 0.2 {}
T {OTA bias} 500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 620 -60 0 1 {name=l108 lab=vdd}
T {diode for the 8 Iu (25 uA) of MN4, 10 um / 1 um like the tail that copies it} 650 -70 0 0 0.2 0.2 {}
T {single-stage PMOS-input OTA in unity gain, dominant pole on vc;
vfb is its inverting input, tied to vc at the top level} 900 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=MPT l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 1120 -30 0 1 {name=l111 lab=ts}
C {lab_pin.sym} 1120 -60 0 1 {name=l112 lab=vdd}
T {tail, copy of MPB} 1150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 60 0 0 {name=MP1_c1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l113 lab=ts}
C {lab_pin.sym} 980 60 0 0 {name=l114 lab=nro}
C {lab_pin.sym} 1020 90 0 1 {name=l115 lab=n1}
C {lab_pin.sym} 1020 60 0 1 {name=l116 lab=ts}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 60 0 0 {name=MP2_c2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l117 lab=ts}
C {lab_pin.sym} 1080 60 0 0 {name=l118 lab=vfb}
C {lab_pin.sym} 1120 90 0 1 {name=l119 lab=vc}
C {lab_pin.sym} 1120 60 0 1 {name=l120 lab=ts}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 60 0 0 {name=MP2_c3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l121 lab=ts}
C {lab_pin.sym} 1180 60 0 0 {name=l122 lab=vfb}
C {lab_pin.sym} 1220 90 0 1 {name=l123 lab=vc}
C {lab_pin.sym} 1220 60 0 1 {name=l124 lab=ts}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 60 0 0 {name=MP1_c4 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l125 lab=ts}
C {lab_pin.sym} 1280 60 0 0 {name=l126 lab=nro}
C {lab_pin.sym} 1320 90 0 1 {name=l127 lab=n1}
C {lab_pin.sym} 1320 60 0 1 {name=l128 lab=ts}
T {input pair in ABBA, one 20 um / 2 um finger an instance, 80 um2 a side.
n1 and vc sit up to 1.1 V apart, so the fingers' gds sets part of the systematic offset:
L = 2 um halves it, and W/L = 10 keeps gm. Wells on ts. nro falls to 0.50 V at ss_cold,
where MP1's drain still sits 0.43 V below ts, well above the 0.15 V that it needs} 1350 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 180 0 0 {name=ML1_c1 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l129 lab=n1}
C {lab_pin.sym} 980 180 0 0 {name=l130 lab=n1}
C {lab_pin.sym} 1020 210 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 180 0 0 {name=ML2_c2 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 1 {name=l133 lab=vc}
C {lab_pin.sym} 1080 180 0 0 {name=l134 lab=n1}
C {lab_pin.sym} 1120 210 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1120 180 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=ML2_c3 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l137 lab=vc}
C {lab_pin.sym} 1180 180 0 0 {name=l138 lab=n1}
C {lab_pin.sym} 1220 210 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 180 0 0 {name=ML1_c4 l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l141 lab=n1}
C {lab_pin.sym} 1280 180 0 0 {name=l142 lab=n1}
C {lab_pin.sym} 1320 210 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 180 0 1 {name=l144 lab=vss}
T {loads in ABBA like the pair, one 8 um / 8 um finger an instance. vc follows nro from 0.50 V
(ss_cold) to 1.95 V (ff_hot) while n1 stays near 0.9 V to 1.0 V, and the loads' gds across
that difference sets most of the systematic offset: L = 8 um halves it. W/L = 1 keeps n1 low
enough that ML2 stays saturated with vc at 0.50 V. Their mirror pole stays above the loop's crossover} 1350 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 180 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 150 0 1 {name=l145 lab=vc}
C {lab_pin.sym} 1650 210 0 1 {name=l146 lab=vss}
T {1.9 pF: dominant pole, and holds vc
against the gate charge of MT} 1680 170 0 0 0.2 0.2 {}
