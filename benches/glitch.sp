* lambent-idac glitch: steps up and down across 15/16, 31/32 and 47/48 through the drivers, then 31/32 with d5
* 0.5 ns early and 0.5 ns late
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/glitch_codes.inc
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 0.1n 1700n 0 0.2n
let iout_ua = i(vsense) * 1e6
linearize iout_ua
wrdata glitch.dat iout_ua
.endc
.end
