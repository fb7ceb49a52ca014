* lambent-idac mirror_ratio: iout over the current at node A, in both ranges
.param iin=300u iu=3.175u vcp_level={vdd-1.51} vc_level={vdd-2.1} vlow_level={vdd-1.45}
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vgnd vss 0 0

* node A fed from a Norton source; vna reads what the mirror really gives
vna na feed 0
ifeed feed 0 {iin}
rfeed feed 0 1meg

* bias lines near their values in idac6
vvcp vcp 0 {vcp_level}
vvc vc 0 {vc_level}
vrh rh 0 {vdd}
vlow low 0 {vlow_level}

* replica currents of vcgen, to vss
inr nr 0 {9*iu}
inro nro 0 {7*iu}

* output held at the load's common-mode level
vout iout 0 1.2

xdut vdd vss na iout vcp vc rh nr nro mirror_core

.control
set num_threads=1
op
let ratio = i(vout) / i(vna)
echo "ratio_high = $&ratio"
let level = v(low)
alter vrh dc = $&level
op
let ratio = i(vout) / i(vna)
echo "ratio_low = $&ratio"
.endc
.end
