v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PMOS cascode output mirror with resistive gate compensation} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -410 0 0 {name=p9 lab=vss}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=na}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=iout}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=vcp}
C {ipin.sym} -400 -290 0 0 {name=p5 lab=vc}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=rh}
C {iopin.sym} -400 -230 0 0 {name=p7 lab=nr}
C {iopin.sym} -400 -200 0 0 {name=p8 lab=nro}

T {diode side} -400 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -60 0 0 {name=M1 l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 -60 0 0 {name=l2 lab=g1}
C {lab_pin.sym} -280 -30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} -280 -60 0 1 {name=l4 lab=vdd}
T {W L = 100 um2 for a 0.4% ratio sigma;
W/L 400 puts gm1 near 2 mS at 200 uA} -250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 60 0 0 {name=M3 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} -320 60 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} -280 90 0 1 {name=l7 lab=na}
C {lab_pin.sym} -280 60 0 1 {name=l8 lab=vdd}
T {L = 0.5 um keeps the x1 pole
inside the loop near 1.5 GHz} -250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 200 0 0 {name=MT l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l9 lab=na}
C {lab_pin.sym} -320 200 0 0 {name=l10 lab=vc}
C {lab_pin.sym} -280 230 0 1 {name=l11 lab=g1}
C {lab_pin.sym} -280 200 0 1 {name=l12 lab=na}
T {triode, no DC current; own n-well on na,
W/L 80 gives r = R gm1 near 2.3 at code 26} -250 180 0 0 0.2 0.2 {}

T {output unit 1, always on} 100 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=M2A l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l14 lab=na}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=x2a}
C {lab_pin.sym} 220 -60 0 1 {name=l16 lab=vdd}
T {copy of M1} 250 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 60 0 0 {name=M4A l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l17 lab=x2a}
C {lab_pin.sym} 180 60 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=iout}
C {lab_pin.sym} 220 60 0 1 {name=l20 lab=vdd}
T {copy of M3} 250 50 0 0 0.2 0.2 {}

T {output units 2 to 4, on in the high range} 500 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=M2B l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -60 0 0 {name=l22 lab=na}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=x2b}
C {lab_pin.sym} 620 -60 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=M4B l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=x2b}
C {lab_pin.sym} 580 60 0 0 {name=l26 lab=cgh}
C {lab_pin.sym} 620 90 0 1 {name=l27 lab=iout}
C {lab_pin.sym} 620 60 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=M2C l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 -60 0 0 {name=l30 lab=na}
C {lab_pin.sym} 820 -30 0 1 {name=l31 lab=x2c}
C {lab_pin.sym} 820 -60 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 60 0 0 {name=M4C l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l33 lab=x2c}
C {lab_pin.sym} 780 60 0 0 {name=l34 lab=cgh}
C {lab_pin.sym} 820 90 0 1 {name=l35 lab=iout}
C {lab_pin.sym} 820 60 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=M2D l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 -60 0 0 {name=l38 lab=na}
C {lab_pin.sym} 1020 -30 0 1 {name=l39 lab=x2d}
C {lab_pin.sym} 1020 -60 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 60 0 0 {name=M4D l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l41 lab=x2d}
C {lab_pin.sym} 980 60 0 0 {name=l42 lab=cgh}
C {lab_pin.sym} 1020 90 0 1 {name=l43 lab=iout}
C {lab_pin.sym} 1020 60 0 1 {name=l44 lab=vdd}

T {range switch on the cascode gates} 500 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=MSP l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l45 lab=cgh}
C {lab_pin.sym} 580 260 0 0 {name=l46 lab=rh}
C {lab_pin.sym} 620 290 0 1 {name=l47 lab=vcp}
C {lab_pin.sym} 620 260 0 1 {name=l48 lab=vss}
T {NMOS pass: body effect keeps it off
with rh at vlow} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=MSU l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 260 0 0 {name=l50 lab=rh}
C {lab_pin.sym} 920 290 0 1 {name=l51 lab=cgh}
C {lab_pin.sym} 920 260 0 1 {name=l52 lab=vdd}
T {pulls the off cascodes to vdd} 950 250 0 0 0.2 0.2 {}

T {replica of the diode side at code 27} 100 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 450 0 0 {name=MRD l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 180 450 0 0 {name=l54 lab=nr}
C {lab_pin.sym} 220 480 0 1 {name=l55 lab=xr}
C {lab_pin.sym} 220 450 0 1 {name=l56 lab=vdd}
T {M1 / 10 at 9 Iu} 250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 570 0 0 {name=MRC l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 540 0 1 {name=l57 lab=xr}
C {lab_pin.sym} 180 570 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 220 600 0 1 {name=l59 lab=nr}
C {lab_pin.sym} 220 570 0 1 {name=l60 lab=vdd}
T {M3 / 10, so MRD sees the drain voltage of M1} 250 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MRO l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l61 lab=nr}
C {lab_pin.sym} 580 450 0 0 {name=l62 lab=nro}
C {lab_pin.sym} 620 480 0 1 {name=l63 lab=nro}
C {lab_pin.sym} 620 450 0 1 {name=l64 lab=nr}
T {diode on nr, own n-well like MT;
W sets r at 7 Iu (high) and 5 Iu (low)} 650 430 0 0 0.2 0.2 {}
