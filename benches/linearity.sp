* lambent-idac linearity: a staircase through every code, the level read at the end of each step
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
* The levels are read only once each 30 ns step has settled, so reltol is 1e-3 and trtol 50 here: against
* reltol 1e-4 no level moved by more than 3e-5 LSB at tt in either range, and trtol 50 moved none by more than
* 2e-5 LSB. A run takes about a third of the time.
.option method=gear reltol=1e-3 trtol=50
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/linearity_codes.inc
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
set wr_singlescale
tran 0.1n 2220n 0 2n
let iout_ua = i(vsense) * 1e6
linearize iout_ua
wrdata linearity_tran.dat iout_ua
.endc
.end
