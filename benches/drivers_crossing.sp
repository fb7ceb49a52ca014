* lambent-idac drivers_crossing: where each cell's son and soff cross, against the window that keeps one switch on
.param iref_nom=50.79u na_level={vdd-0.82} unit={iref_nom/16} vcn_level=1.663
.option method=gear reltol=1e-4
vsup vdd 0 {vdd}
vgnd vss 0 0

* codes 0 63 0 16 48 32 0, one step every 20 ns from 30 ns, 0.5 ns edges through 50 ohm as in the
* fixture: every cell turns on and off at 30 and 50 ns, and the thermometer cells again through
* their single decoding inputs (t1 on at 70 ns by d4, t2 and t3 on at 90 ns by d5, t3 off at 110 ns
* by d4, t1 and t2 off at 130 ns by d5)
vd0 d0s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0)
vd1 d1s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0)
vd2 d2s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0)
vd3 d3s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0)
vd4 d4s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0 70n 0 70.5n {vdd} 110n {vdd} 110.5n 0)
vd5 d5s 0 pwl(0 0 30n 0 30.5n {vdd} 50n {vdd} 50.5n 0 90n 0 90.5n {vdd} 130n {vdd} 130.5n 0)
rd0 d0s d0 50
rd1 d1s d1 50
rd2 d2s d2 50
rd3 d3s d3 50
rd4 d4s d4 50
rd5 d5s d5 50
vrange ranges 0 {vdd}
rrange ranges range 50

xdut vdd vss d0 d1 d2 d3 d4 d5 range son0 son1 son2 son3 sont1 sont2 sont3
+ soff0 soff1 soff2 soff3 sofft1 sofft2 sofft3 rh rl rlb vlow drivers

* route loads as in spice/idac6.spice
xcwrh rh vss cparasitic C=10f
xcwrl rl vss cparasitic C=10f
xcwrlb rlb vss cparasitic C=10f
xcwon0 son0 vss cparasitic C=10f
xcwon1 son1 vss cparasitic C=10f
xcwon2 son2 vss cparasitic C=10f
xcwon3 son3 vss cparasitic C=10f
xcwont1 sont1 vss cparasitic C=15f
xcwont2 sont2 vss cparasitic C=15f
xcwont3 sont3 vss cparasitic C=15f
xcwoff0 soff0 vss cparasitic C=10f
xcwoff1 soff1 vss cparasitic C=10f
xcwoff2 soff2 vss cparasitic C=10f
xcwoff3 soff3 vss cparasitic C=10f
xcwofft1 sofft1 vss cparasitic C=15f
xcwofft2 sofft2 vss cparasitic C=15f
xcwofft3 sofft3 vss cparasitic C=15f

* The array's cells: unit sources on vbn, cascodes on vcn at its level in idac6, and the switch
* pairs on node A near its level and on vdd, sized as in the array (2 um by 10 um, 2 um by 1 um and
* 1.5 um by 0.6 um a unit).
.subckt switch_cell vdd vss na son soff vbn vcn units=1
xsource bottom vbn vss vss sg13_hv_nmos w={2e-6*units} l=10u ng=1 m=1
xcascode tail vcn bottom vss sg13_hv_nmos w={2e-6*units} l=1u ng=1 m=1
xon na son tail vss sg13_hv_nmos w={1.5e-6*units} l=0.6u ng=1 m=1
xoff vdd soff tail vss sg13_hv_nmos w={1.5e-6*units} l=0.6u ng=1 m=1
.ends switch_cell
ivbn vdd vbn {unit}
xdiode vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=1
vvcn vcn 0 {vcn_level}
vna na 0 {na_level}
xc0 vdd vss na son0 soff0 vbn vcn switch_cell units=1
xc1 vdd vss na son1 soff1 vbn vcn switch_cell units=2
xc2 vdd vss na son2 soff2 vbn vcn switch_cell units=4
xc3 vdd vss na son3 soff3 vbn vcn switch_cell units=8
xct1 vdd vss na sont1 sofft1 vbn vcn switch_cell units=16
xct2 vdd vss na sont2 sofft2 vbn vcn switch_cell units=16
xct3 vdd vss na sont3 sofft3 vbn vcn switch_cell units=16

* Lower edge of the window: the gate level at which one switch alone still carries the cell's
* current to 1 %, its source wherever the cell's unit sources and cascode let it sit. Below it both
* switches are off at the crossing. A replica cell with one switch on vdd, its gate swept after the
* transient, finds it, and also the stricter level at which the cascode stays saturated, where the
* unit sources' drain (bottom) has moved by 10 mV from its level with the gate at vdd.
.subckt window_cell drain vss gate vbn vcn bottom units=1
xsource bottom vbn vss vss sg13_hv_nmos w={2e-6*units} l=10u ng=1 m=1
xcascode tail vcn bottom vss sg13_hv_nmos w={2e-6*units} l=1u ng=1 m=1
xalone drain gate tail vss sg13_hv_nmos w={1.5e-6*units} l=0.6u ng=1 m=1
.ends window_cell
vgate gate 0 {vdd}
vsense0 vdd window0 0
xw0 window0 vss gate vbn vcn bottom0 window_cell units=1
vsense1 vdd window1 0
xw1 window1 vss gate vbn vcn bottom1 window_cell units=2
vsense2 vdd window2 0
xw2 window2 vss gate vbn vcn bottom2 window_cell units=4
vsense3 vdd window3 0
xw3 window3 vss gate vbn vcn bottom3 window_cell units=8
vsenset1 vdd windowt1 0
xwt1 windowt1 vss gate vbn vcn bottomt1 window_cell units=16
vsenset2 vdd windowt2 0
xwt2 windowt2 vss gate vbn vcn bottomt2 window_cell units=16
vsenset3 vdd windowt3 0
xwt3 windowt3 vss gate vbn vcn bottomt3 window_cell units=16

.control
set num_threads=1

* lower edges first, in plot dc1
op
let top = v(vdd)
let sweep_top = top + 0.01
set top = "$&top"
set sweep_top = "$&sweep_top"
dc vgate 0.3 $sweep_top 0.002
foreach cell 0 1 2 3 t1 t2 t3
  meas dc full_$cell find i(vsense$cell) at=$top
  let target = 0.99 * full_$cell
  meas dc edge_$cell when i(vsense$cell)=$&target
  let edge = edge_$cell
  echo "lower_edge_$cell = $&edge"
  meas dc bottom_$cell find v(bottom$cell) at=$top
  let target = bottom_$cell - 0.01
  meas dc saturated_$cell when v(bottom$cell)=$&target
  let edge = saturated_$cell
  echo "cascode_edge_$cell = $&edge"
end

* The crossings: each event's level where son and soff meet, against the cell's lower edge and
* the swing's top.
tran 0.01n 150n 0 0.02n
let worst = 10
let cascode_worst = 10
let lowest = 10
let highest = -10
let first = 10
let last = -10
foreach group 1 2 3 4 5 6
  if $group = 1
    set tag = on
    set at = 30n
    set cells = ( 0 1 2 3 t1 t2 t3 )
  end
  if $group = 2
    set tag = off
    set at = 50n
    set cells = ( 0 1 2 3 t1 t2 t3 )
  end
  if $group = 3
    set tag = on4
    set at = 70n
    set cells = ( t1 )
  end
  if $group = 4
    set tag = on5
    set at = 90n
    set cells = ( t2 t3 )
  end
  if $group = 5
    set tag = off4
    set at = 110n
    set cells = ( t3 )
  end
  if $group = 6
    set tag = off5
    set at = 130n
    set cells = ( t1 t2 )
  end
  foreach cell $cells
    meas tran when_$cell$tag when v(son$cell)=v(soff$cell) td=$at
    let moment = when_$cell$tag
    meas tran level_$cell$tag find v(son$cell) at=$&moment
    let level = level_$cell$tag
    let edge = dc1.edge_$cell
    let margin = level - edge
    if $top - level < margin
      let margin = $top - level
    end
    if margin < worst
      let worst = margin
    end
    let cascode_margin = level - dc1.saturated_$cell
    if cascode_margin < cascode_worst
      let cascode_worst = cascode_margin
    end
    if level < lowest
      let lowest = level
    end
    if level > highest
      let highest = level
    end
    let delay_ns = (moment - $at) * 1e9
    if $group < 3
      if delay_ns < first
        let first = delay_ns
      end
      if delay_ns > last
        let last = delay_ns
      end
    end
    echo "crossing_$cell$tag = $&level"
    echo "crossing_delay_ns_$cell$tag = $&delay_ns"
  end
end
echo "crossing_margin = $&worst"
echo "cascode_margin = $&cascode_worst"
echo "crossing_lowest = $&lowest"
echo "crossing_highest = $&highest"
let skew = last - first
echo "crossing_skew_ns = $&skew"
.endc
.end
