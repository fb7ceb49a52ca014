* lambent-idac compliance: output swept by the load's return at codes 0, 32 and 63
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 0
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
dc vcm -0.3 2.8 0.02
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_0.dat vout iout_ua
alter vcode dc = 32
dc vcm -0.3 2.8 0.02
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_32.dat vout iout_ua
alter vcode dc = 63
dc vcm -0.3 2.8 0.02
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_63.dat vout iout_ua
.endc
.end
