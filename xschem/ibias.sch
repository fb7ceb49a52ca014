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
T {input mirror and vcn} -20 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rref w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -70 0 1 {name=l10 sig_type=std_logic lab=vbn}
T {10 kohm, keeps the pin apart from the vbn rail} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Mcnc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 20 100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l14 sig_type=std_logic lab=vcn}
T {cascode replica, diode} 80 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mcnb l=34u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=ncn}
C {lab_pin.sym} 20 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=vcn}
T {triode; L sets the unit Vds near Vdsat + 0.25 V} 80 290 0 0 0.2 0.2 {}
T {(runs in triode by design)} 80 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=Mnv l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=pv}
C {lab_pin.sym} 20 530 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=vbn}
T {unit from vbn, 1 Iu for the vcn stack; no cascode, so vcn follows vbn alone and has one state} 80 490 0 0 0.2 0.2 {}
T {(a vcn-cascoded feed made a loop whose zero-current state stalled the operating point at -40 C)} 80 515 0 0 0.2 0.2 {}
T {unit mirror legs from vbn} 680 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=Mnpc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 -470 0 1 {name=l24 sig_type=std_logic lab=np}
C {lab_pin.sym} 720 -500 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l26 sig_type=std_logic lab=vcn}
T {unit cascode} 780 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=Mnp l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l27 sig_type=std_logic lab=np}
C {lab_pin.sym} 720 -270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=vbn}
T {unit, 1 Iu into the PMOS master} 780 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=Mnqc l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l31 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 720 -70 0 1 {name=l32 sig_type=std_logic lab=nq}
C {lab_pin.sym} 720 -100 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -100 0 0 {name=l34 sig_type=std_logic lab=vcn}
T {unit cascode} 780 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=Mnq l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l35 sig_type=std_logic lab=nq}
C {lab_pin.sym} 720 130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l38 sig_type=std_logic lab=vbn}
T {unit, 1 Iu for vcq} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=Mnr l=10u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 720 330 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 300 0 0 {name=l42 sig_type=std_logic lab=vbn}
T {12 units for the vcp replica, no cascode (headroom at 2.7 V); 38 uA keeps the vcp time constant near 0.3 us} 780 290 0 0 0.2 0.2 {}
T {PMOS mirror, 1 Iu master} 1380 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -500 0 0 {name=Mpa0 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -470 0 1 {name=l44 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 1420 -500 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l46 sig_type=std_logic lab=vbp}
T {W/L 2 at 1 Iu, long for matching} 1480 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=Mpc0 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l47 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 1420 -270 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l50 sig_type=std_logic lab=vcq}
T {cascode, master, gate at its cascode drain} 1480 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=Mpa1 l=4u w=8u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l52 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1420 -100 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -100 0 0 {name=l54 sig_type=std_logic lab=vbp}
T {12 x master} 1480 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=Mpc1 l=1u w=8u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l55 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1420 130 0 1 {name=l56 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1420 100 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l58 sig_type=std_logic lab=vcq}
T {cascode, 12 Iu into the vbs stack, which carries the sink's 13000 um2 of bottom gates} 1480 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=Mpa2 l=4u w=8u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 330 0 1 {name=l60 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1420 300 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l62 sig_type=std_logic lab=vbp}
T {12 x master} 1480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=Mpc2 l=1u w=8u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l63 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 1420 530 0 1 {name=l64 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1420 500 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l66 sig_type=std_logic lab=vcq}
T {cascode, 12 Iu into the vcs replica, which charges its 45 pF at start-up} 1480 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 700 0 0 {name=Mpv l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 730 0 1 {name=l68 sig_type=std_logic lab=pv}
C {lab_pin.sym} 1420 700 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l70 sig_type=std_logic lab=pv}
T {diode of the vcn feed, same W/L as the master; uncascoded: a few % of 1 Iu moves vcn by mV only} 1480 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=Mpv2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 930 0 1 {name=l72 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1420 900 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l74 sig_type=std_logic lab=pv}
T {1 x Mpv, 1 Iu into the vcn stack} 1480 890 0 0 0.2 0.2 {}
T {vcq and vcp} 2080 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=Mq l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -470 0 1 {name=l76 sig_type=std_logic lab=vcq}
C {lab_pin.sym} 2120 -500 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -500 0 0 {name=l78 sig_type=std_logic lab=vcq}
T {narrow diode, holds Mpa about 0.12 V above Vdsat} 2180 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -100 0 0 {name=Rp w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -130 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -70 0 1 {name=l80 sig_type=std_logic lab=sp}
T {10 kohm at 12 Iu, 0.39 V stands for the M1 drop of the output mirror} 2160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M3r l=0.75u w=15u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2120 130 0 1 {name=l82 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 100 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 100 0 0 {name=l84 sig_type=std_logic lab=vcp}
T {M3 copy at 2.5 uA/um, i.e. 300 uA in the output mirror} 2180 90 0 0 0.2 0.2 {}
T {decoupling (each MIM at most 100 um x 100 um)} -20 1000 0 0 0.3 0.3 {}
T {vcp to vdd, 30 pF, so a range change moves it under 40 mV with the 0.75 um cascode gates} -20 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=Cvcp0 model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=l99 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 1180 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1150 0 0 {name=Cvcp1 model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1120 0 1 {name=l101 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 200 1180 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 1150 0 0 {name=Cvcp2 model=cap_cmim w=81e-6 l=81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1120 0 1 {name=l111 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 400 1180 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {vcs to vss, 45 pF, so a range change moves it under 40 mV (28 mV at tt)} 830 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 1150 0 0 {name=Cvcs0 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 1120 0 1 {name=l105 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 850 1180 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1150 0 0 {name=Cvcs1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1120 0 1 {name=l107 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1050 1180 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 1150 0 0 {name=Cvcs2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1120 0 1 {name=l109 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1250 1180 0 1 {name=l110 sig_type=std_logic lab=vss}
T {vcn to vss, 4.6 pF; code steps kick it by about 14 fC} 1880 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 1150 0 0 {name=Cvcn0 model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1120 0 1 {name=l113 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1900 1180 0 1 {name=l114 sig_type=std_logic lab=vss}
T {vbn to vss, 7.35 pF} 2330 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2350 1150 0 0 {name=Cvbn0 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2350 1120 0 1 {name=l115 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2350 1180 0 1 {name=l116 sig_type=std_logic lab=vss}
T {vbs to vss, 7.35 pF} 2780 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1150 0 0 {name=Cvbs0 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1120 0 1 {name=l117 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 2800 1180 0 1 {name=l118 sig_type=std_logic lab=vss}
