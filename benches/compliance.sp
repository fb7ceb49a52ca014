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
* A .dc sweep of the load's return finds no first operating point at ss, 3.6 V, -40 C, where the
* transient's own operating point at 1.2 V converges; so the return ramps from 1.2 V down to 0 V
* and then up to 2.8 V at 0.1 V/us, slow enough that the output's own capacitance draws about 0.05 uA.
* The post script reads the rising ramp only, from 15 us on.
alter @vcm[pwl] = [ 0 1.2 1u 1.2 13u 0 15u 0 43u 2.8 ]
foreach code 0 32 63
alter vcode dc = $code
tran 20n 43u 0 50n
let vout = v(iout)
let iout_ua = i(vsense) * 1e6
wrdata compliance_{$code}.dat vout iout_ua
end
.endc
.end
