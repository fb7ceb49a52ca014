* idac6: 6-bit current-steering DAC, 200 uA or 800 uA full scale

.subckt idac6 vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum
xcore vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum vc vc idac6_core
.ends idac6

* The vc loop closes through vfb, so the vcloop bench can break it here.
.subckt idac6_core vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum vc vfb

* cascode biases and bias currents
xbias vdd vss iref vbn vcn vcp vbs vcs ibias

* receivers and switch drivers
xdrv vdd vss d0 d1 d2 d3 d4 d5 range
+ son0 son1 son2 son3 sont1 sont2 sont3 soff0 soff1 soff2 soff3 sofft1 sofft2 sofft3
+ rh rl rlb vlow drivers

* reference diode, current cells and pedestal into node A (isum)
xarr vdd vss iref vbn vcn isum
+ son0 son1 son2 son3 sont1 sont2 sont3 soff0 soff1 soff2 soff3 sofft1 sofft2 sofft3 array

* compensated output mirror and its replica devices
xmir vdd vss isum iout vcp vc rh nr nro mirror_core

* replica vc loop
xvcg vdd vss vbn vcn nr nro vc vfb rl rlb vcgen

* pedestal sink and its bias copy
xsnk vss iout vbs vcs rl rlb sink

* wire loads of the routes between blocks; the wiring inside mirror_core comes from its extraction
xcwna isum vss cparasitic C=30f
xcwout iout vss cparasitic C=40f
xcwvbn vbn vss cparasitic C=30f
xcwvcn vcn vss cparasitic C=30f
xcwvcp vcp vss cparasitic C=30f
xcwvbs vbs vss cparasitic C=20f
xcwvcs vcs vss cparasitic C=20f
xcwvc vc vss cparasitic C=20f
xcwnr nr vss cparasitic C=10f
xcwnro nro vss cparasitic C=10f
xcwrh rh vss cparasitic C=10f
xcwrl rl vss cparasitic C=10f
xcwrlb rlb vss cparasitic C=10f
xcwon0 son0 vss cparasitic C=10f
xcwon1 son1 vss cparasitic C=10f
xcwon2 son2 vss cparasitic C=10f
xcwon3 son3 vss cparasitic C=10f
xcwont1 sont1 vss cparasitic C=15f
xcwont2 sont2 vss cparasitic C=15f
xcwont3 sont3 vss cparasitic C=15f
xcwoff0 soff0 vss cparasitic C=10f
xcwoff1 soff1 vss cparasitic C=10f
xcwoff2 soff2 vss cparasitic C=10f
xcwoff3 soff3 vss cparasitic C=10f
xcwofft1 sofft1 vss cparasitic C=15f
xcwofft2 sofft2 vss cparasitic C=15f
xcwofft3 sofft3 vss cparasitic C=15f

.ends idac6_core
