* lambent-idac settle: full-scale steps up and down through the drivers
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

* all bits rise at 300 ns and fall at 400 ns, 0.5 ns edges
vbits bits 0 pwl(0 0 300n 0 300.5n {vdd} 400n {vdd} 400.5n 0)
rd0 bits d0 50
rd1 bits d1 50
rd2 bits d2 50
rd3 bits d3 50
rd4 bits d4 50
rd5 bits d5 50

.control
set num_threads=1
set wr_singlescale
tran 0.1n 500n 0 0.2n
let iout_ua = i(vsense) * 1e6
linearize iout_ua
wrdata settle.dat iout_ua
.endc
.end
