* khub_bias DC: output currents at every trim code, compliance and supply current
.param code=3

Vdd vdd 0 {vdd}
Iref vdd iref 20n

* static trim pins
Vtrim2 trim2 0 {vdd*floor(code/4)}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* output pins at their working voltages, with an ammeter on each
Vpinb pinb 0 0.7
Vpint pint 0 0.45
Vb1 pinb ibias1 0
Vb2 pinb ibias2 0
Vb3 pinb ibias3 0
Vb4 pinb ibias4 0
Vt1 pint itune1 0
Vt2 pint itune2 0
Vt3 pint itune3 0
Vt4 pint itune4 0

Xbias vdd 0 iref trim0 trim1 trim2 ibias1 ibias2 ibias3 ibias4 itune1 itune2 itune3 itune4 khub_bias

.control

* currents at every code
* Old plots are destroyed before each op, so an op that fails leaves no vector to
* print and the run stops with an error instead of repeating the last code.
set c = 0
while $c < 8
  alterparam code = $c
  reset
  destroy all
  op
  let ib = i(vb1)*1e9
  let it = i(vt1)*1e9
  set ibv = "$&ib"
  set itv = "$&it"
  echo "ibias1_code{$c}_na = $ibv"
  echo "itune1_code{$c}_na = $itv"
  if $c = 0
    set ib0 = "$&ib"
    set it0 = "$&it"
  end
  if $c = 7
    set ib7 = "$&ib"
    set it7 = "$&it"
  end
  let next = $c + 1
  set c = "$&next"
end

* default code: supply and matching
alterparam code = 3
reset
destroy all
op
let supply = -i(vdd)*1e9
set supplyv = "$&supply"
echo "supply_na = $supplyv"

let ib3 = i(vb1)*1e9
let it3 = i(vt1)*1e9
let ratio = $ib0/ib3
set ratiov = "$&ratio"
echo "ibias_ratio_code0 = $ratiov"
let ratio = $ib7/ib3
set ratiov = "$&ratio"
echo "ibias_ratio_code7 = $ratiov"
let ratio = $it0/it3
set ratiov = "$&ratio"
echo "itune_ratio_code0 = $ratiov"
let ratio = $it7/it3
set ratiov = "$&ratio"
echo "itune_ratio_code7 = $ratiov"

* deviation of each output from the mean of its four siblings
let ibias_mean = (i(vb1) + i(vb2) + i(vb3) + i(vb4))/4
let itune_mean = (i(vt1) + i(vt2) + i(vt3) + i(vt4))/4
let dev = (i(vb1)/ibias_mean - 1)*100
set devv = "$&dev"
echo "ibias1_dev_pct = $devv"
let dev = (i(vb2)/ibias_mean - 1)*100
set devv = "$&dev"
echo "ibias2_dev_pct = $devv"
let dev = (i(vb3)/ibias_mean - 1)*100
set devv = "$&dev"
echo "ibias3_dev_pct = $devv"
let dev = (i(vb4)/ibias_mean - 1)*100
set devv = "$&dev"
echo "ibias4_dev_pct = $devv"
let dev = (i(vt1)/itune_mean - 1)*100
set devv = "$&dev"
echo "itune1_dev_pct = $devv"
let dev = (i(vt2)/itune_mean - 1)*100
set devv = "$&dev"
echo "itune2_dev_pct = $devv"
let dev = (i(vt3)/itune_mean - 1)*100
set devv = "$&dev"
echo "itune3_dev_pct = $devv"
let dev = (i(vt4)/itune_mean - 1)*100
set devv = "$&dev"
echo "itune4_dev_pct = $devv"

* compliance at code 011, each pin group swept up to vdd - 0.3 V
* The itune pins start at 0.25 V, because the replica diode in khub_gm holds them at
* 0.286 V at fast with a 0.45 V input common mode.
set b1 = "$&i(vb1)"
set b2 = "$&i(vb2)"
set b3 = "$&i(vb3)"
set b4 = "$&i(vb4)"
set t1 = "$&i(vt1)"
set t2 = "$&i(vt2)"
set t3 = "$&i(vt3)"
set t4 = "$&i(vt4)"
let top = v(vdd) - 0.3
set topv = "$&top"

dc vpinb 0.3 $topv 0.01
let worst_bias = vecmax(abs(i(vb1)/$b1 - 1))
let worst_bias = max(worst_bias, vecmax(abs(i(vb2)/$b2 - 1)))
let worst_bias = max(worst_bias, vecmax(abs(i(vb3)/$b3 - 1)))
let worst_bias = max(worst_bias, vecmax(abs(i(vb4)/$b4 - 1)))
set worstb = "$&worst_bias"

dc vpint 0.25 $topv 0.01
let worst_tune = vecmax(abs(i(vt1)/$t1 - 1))
let worst_tune = max(worst_tune, vecmax(abs(i(vt2)/$t2 - 1)))
let worst_tune = max(worst_tune, vecmax(abs(i(vt3)/$t3 - 1)))
let worst_tune = max(worst_tune, vecmax(abs(i(vt4)/$t4 - 1)))
let compliance = max($worstb, worst_tune)*100
set compliancev = "$&compliance"
echo "compliance_pct = $compliancev"

.endc
.end
