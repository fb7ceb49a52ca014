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
set appendwrite
* each sweep starts at the load's 1.2 V, where the operating point is found directly, and runs outwards
foreach code 0 32 63
alter vcode dc = $code
dc vcm 1.2 0 -0.02
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_{$code}.dat vout iout_ua
dc vcm 1.22 2.8 0.02
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_{$code}.dat vout iout_ua
end
.endc
.end
