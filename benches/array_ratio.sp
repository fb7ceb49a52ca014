* lambent-idac array_ratio: current of each 16-unit cell against the reference diode's 16 units
.param iref_nom=50.79u na_level={vdd-0.82} vlow_level={vdd-1.45}
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vgnd vss 0 0

* reference current into iref from a Norton source; vpin reads what reaches the pin
iref0 vdd feed {iref_nom}
rref0 vdd feed 50meg
vpin feed iref 0
* vbn is joined to iref through ibias' 10 kohm, which carries no DC current
rgate iref vbn 10k

* cascode gate and node A near their levels in idac6
vvcn vcn 0 {vcn_level}
vna na 0 {na_level}
vlow low 0 {vlow_level}

* switch gates: every cell off (son at vlow, soff at vdd)
vson0 son0 0 {vlow_level}
vson1 son1 0 {vlow_level}
vson2 son2 0 {vlow_level}
vson3 son3 0 {vlow_level}
vsont1 sont1 0 {vlow_level}
vsont2 sont2 0 {vlow_level}
vsont3 sont3 0 {vlow_level}
vsoff0 soff0 0 {vdd}
vsoff1 soff1 0 {vdd}
vsoff2 soff2 0 {vdd}
vsoff3 soff3 0 {vdd}
vsofft1 sofft1 0 {vdd}
vsofft2 sofft2 0 {vdd}
vsofft3 sofft3 0 {vdd}

xdut vdd vss iref vbn vcn na son0 son1 son2 son3 sont1 sont2 sont3
+ soff0 soff1 soff2 soff3 sofft1 sofft2 sofft3 array

.control
set num_threads=1
op
let base = -i(vna)
set base = "$&base"
let reference = i(vpin)
set reference = "$&reference"
let reference_ua = reference * 1e6
echo "reference_ua = $&reference_ua"
let high = v(vdd)
set high = "$&high"
let low = v(low)
set low = "$&low"

* each thermometer cell on in turn, the others off
foreach cell t1 t2 t3
  alter vson$cell dc = $high
  alter vsoff$cell dc = $low
  op
  let ratio = (-i(vna) - $base) / $reference
  echo "ratio_$cell = $&ratio"
  alter vson$cell dc = $low
  alter vsoff$cell dc = $high
end
.endc
.end
