* lambent-idac function: stepped sine through the drivers
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
* Each level is read at the end of its 100 ns step, so the time step may grow to 2 ns and trtol is 20: against
* 0.5 ns and the default the worst step error moved by 3e-6 LSB at tt, at about half the run time.
.option method=gear reltol=1e-4 trtol=20
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/stepped_sine.inc
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 0.1n 1900n 0 2n
let iout_ua = i(vsense) * 1e6
linearize iout_ua
wrdata function.dat iout_ua
.endc
.end
