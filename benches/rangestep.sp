* lambent-idac rangestep: the range pin flips at 300 ns while running at code 63
.param high_range=1 code=63 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
.param range_at=300n range_to={1 - high_range}
vcode code 0 {code}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 0.5n 3300n 0 2n
let iout_ua = i(vsense) * 1e6
let vcp_v = v(xdut.xcore.vcp)
let vcs_v = v(xdut.xcore.vcs)
linearize iout_ua vcp_v vcs_v
wrdata rangestep.dat iout_ua vcp_v vcs_v
.endc
.end
