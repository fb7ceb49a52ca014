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
C {ipin.sym} -400 -245 0 0 {name=p10 lab=vfb}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=rl}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=rlb}

T {replica currents, unit cells of the array} -400 -120 0 0 0.3 0.3 {}
T {MRD carries 9 Iu in both ranges: 2 Iu fixed on nr, 5 Iu fixed on nro,
and 2 Iu steered to nro in the low range and to nr in the high range.
The low range takes the larger MRO current, so its r is 1.18 times lower:
with the off units on node A it peaks more at the same r} -400 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 60 0 0 {name=MC1 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l1 lab=nr}
C {lab_pin.sym} -320 60 0 0 {name=l2 lab=vcn}
C {lab_pin.sym} -280 90 0 1 {name=l3 lab=a1}
C {lab_pin.sym} -280 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 180 0 0 {name=MN1 l=10u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l5 lab=a1}
C {lab_pin.sym} -320 180 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -280 210 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 180 0 1 {name=l8 lab=vss}
T {2 Iu} -250 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 60 0 0 {name=MC2 l=1u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 1 {name=l9 lab=nro}
C {lab_pin.sym} -120 60 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} -80 90 0 1 {name=l11 lab=a2}
C {lab_pin.sym} -80 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 180 0 0 {name=MN2 l=10u w=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 150 0 1 {name=l13 lab=a2}
C {lab_pin.sym} -120 180 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -80 210 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -80 180 0 1 {name=l16 lab=vss}
T {5 Iu} -50 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -60 0 0 {name=MSA l=0.6u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l17 lab=nro}
C {lab_pin.sym} 80 -60 0 0 {name=l18 lab=rlb}
C {lab_pin.sym} 120 -30 0 1 {name=l19 lab=s3}
C {lab_pin.sym} 120 -60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MSB l=0.6u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l21 lab=nr}
C {lab_pin.sym} 280 -60 0 0 {name=l22 lab=rl}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=s3}
C {lab_pin.sym} 320 -60 0 1 {name=l24 lab=vss}
T {array switch pair, gates at vss or vlow: s3 sits near nro (0.4 V to 1.4 V),
so a gate at vlow would not turn the off side off} 350 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MC3 l=1u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l25 lab=s3}
C {lab_pin.sym} 80 60 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 120 90 0 1 {name=l27 lab=a3}
C {lab_pin.sym} 120 60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 180 0 0 {name=MN3 l=10u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l29 lab=a3}
C {lab_pin.sym} 80 180 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 120 210 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 120 180 0 1 {name=l32 lab=vss}
T {2 Iu steered with the range; 4 um switches stay on with vlow at 1.17 V and MC3 saturated} 150 170 0 0 0.2 0.2 {}

T {OTA bias} 500 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MPB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vbp}
C {lab_pin.sym} 620 -60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MC4 l=1u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 580 60 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 620 90 0 1 {name=l39 lab=a4}
C {lab_pin.sym} 620 60 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 180 0 0 {name=MN4 l=10u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l41 lab=a4}
C {lab_pin.sym} 580 180 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 620 210 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l44 lab=vss}
T {8 Iu tail reference} 650 170 0 0 0.2 0.2 {}

T {single-stage PMOS-input OTA in unity gain, dominant pole on vc;
vfb is its inverting input, tied to vc at the top level}  900 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -60 0 0 {name=MPT l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1080 -60 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1120 -30 0 1 {name=l47 lab=ts}
C {lab_pin.sym} 1120 -60 0 1 {name=l48 lab=vdd}
T {tail, copy of MPB} 1150 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 60 0 0 {name=MP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l49 lab=ts}
C {lab_pin.sym} 980 60 0 0 {name=l50 lab=nro}
C {lab_pin.sym} 1020 90 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 1020 60 0 1 {name=l52 lab=ts}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 60 0 0 {name=MP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=ts}
C {lab_pin.sym} 1180 60 0 0 {name=l54 lab=vfb}
C {lab_pin.sym} 1220 90 0 1 {name=l55 lab=vc}
C {lab_pin.sym} 1220 60 0 1 {name=l56 lab=ts}
T {20 um2 a side for an offset sigma near 2 mV;
wells on ts, input near 0.7 V at ss_cold} 1250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 180 0 0 {name=ML1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l57 lab=n1}
C {lab_pin.sym} 980 180 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 1020 210 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 180 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 180 0 0 {name=ML2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=l61 lab=vc}
C {lab_pin.sym} 1180 180 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 1220 210 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l64 lab=vss}
T {long L for a mirror pole well above the loop's crossover} 1250 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 180 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1450 150 0 1 {name=l65 lab=vc}
C {lab_pin.sym} 1450 210 0 1 {name=l66 lab=vss}
T {1.9 pF: dominant pole, and holds vc
against the gate charge of MT} 1480 170 0 0 0.2 0.2 {}
