* lambent-idac startup: supply ramp from 0 V in 1 us at code 32
.param high_range=1 code=32 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
.param supply_from=0
vcode code 0 {code}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 2n 12u 0 10n
let iout_ua = i(vsense) * 1e6
linearize iout_ua
wrdata startup.dat iout_ua
.endc
.end
