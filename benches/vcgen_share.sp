* lambent-idac vcgen_share: current of each replica group a unit, against MN1's, in the whole DAC
.param high_range=1 code=26 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 {code}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

* Each group's current is read where it leaves the leaf's cascodes and steering pair, which carry it
* whole: MC1 for MN1 (2 units), MC2 for MN2 (5), MSA and MSB for MN3 (2). They are read by name, so
* the deck runs on the schematic (signoff sim with --schematic once vcgen is drawn).
.control
set num_threads=1
op
let mn1 = @n.xdut.xcore.xvcg.xmc1.nsg13_hv_nmos[ids] / 2
let mn2 = @n.xdut.xcore.xvcg.xmc2.nsg13_hv_nmos[ids] / 5
let mn3 = (@n.xdut.xcore.xvcg.xmsa.nsg13_hv_nmos[ids] + @n.xdut.xcore.xvcg.xmsb.nsg13_hv_nmos[ids]) / 2
let unit_ua = 1e6 * mn1
let mn2_share_pct = 100 * (mn2 / mn1 - 1)
let mn3_share_pct = 100 * (mn3 / mn1 - 1)
echo "unit_ua = $&unit_ua"
echo "mn2_share_pct = $&mn2_share_pct"
echo "mn3_share_pct = $&mn3_share_pct"
.endc
.end
