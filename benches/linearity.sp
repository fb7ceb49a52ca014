* lambent-idac linearity: one dc sweep of the decoded code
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
dc vcode 0 63 1
let iout_ua = i(vsense) * 1e6
wrdata linearity.dat iout_ua
.endc
.end
