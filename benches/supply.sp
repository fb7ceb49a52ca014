* lambent-idac supply: current into vdd at code 63, taken from a transient
.param high_range=1 code=63 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 {code}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
tran 1n 600n
meas tran idd avg i(vsup) from=400n to=600n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
