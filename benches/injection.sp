ronquad test current into a fold node, quad switching against quad frozen
.option klu
.param flo=2.4e9
.param fif=10e6
.param lo_v=0.6
.param test_current=10u
.param max_step=40p
.param settle=200n
.param cycles=3
.csparam flo_hz={flo}
.csparam fif_hz={fif}
.csparam frf_hz={flo+fif}
.csparam ftest_hz={2*fif}
.csparam max_step_s={max_step}
.csparam settle_s={settle}
.csparam stop_s={settle + cycles / fif}
.csparam cycles_n={cycles}
.csparam test_current_a={test_current}
.csparam cm_low={0.4*vdd}
.csparam cm_high={0.8*vdd}
* without a guess on the if nodes the extracted mixer's first operating point at
* ss_cold lands with vsink at 0 V and both if nodes at vdd
.nodeset v(if_p)={0.6*vdd} v(if_n)={0.6*vdd}
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

* rf pins terminated, no rf
rrfp rf_p 0 50
rrfn rf_n 0 50

* bench lo, 40 ps edges, 2 x 50 ohm
vlop lo_src_p 0 pulse(0 {lo_v} 0 40p 40p {0.5/flo-40p} {1/flo})
vlon lo_src_n 0 pulse({lo_v} 0 0 40p 40p {0.5/flo-40p} {1/flo})
rlop lo_src_p lo_p 50
rlon lo_src_n lo_n 50

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n pd ronquad

xnext if_p if_n 0 ronquad_next_stage

* quad gates held at vcm_lo +-0.3 V through 50 ohm for the ac runs, lifted for the transients
vfreeze_p freeze_p xdut.vcm_lo 0.3
vfreeze_n freeze_n xdut.vcm_lo -0.3
rfreeze_p freeze_p xdut.lg_p 50
rfreeze_n freeze_n xdut.lg_n 50

* test current into fold_p
itest_fold 0 fold_meter dc 0 ac 0 sin(0 {test_current} {fif})
vfold_meter fold_meter xdut.xcore.fold_p 0

* differential test current into the if nodes
itest_if if_n if_meter dc 0 ac 0 sin(0 0 {2*fif})
vif_meter if_meter if_p 0

.control
save v(if_p) v(if_n) i(vfold_meter) i(vif_meter)

* frozen transfers, mean of both states
let z_fold_if = 0
let z_fold_rf = 0
let z_if_if = 0
let z_if_rf = 0
let z_if_test = 0
foreach state 1 2
  if $state = 2
    alter vfreeze_p dc = -0.3
    alter vfreeze_n dc = 0.3
  end
  op
  let if_cm = (v(if_p) + v(if_n)) / 2
  if if_cm < cm_low | if_cm > cm_high
    set collapsed
  end
  alter itest_fold acmag = 1
  alter itest_if acmag = 0
  ac lin 1 $&fif_hz $&fif_hz
  let transfer = mag(v(if_p) - v(if_n))
  set value = "$&transfer"
  setplot const
  let z_fold_if = z_fold_if + $value / 2
  ac lin 1 $&frf_hz $&frf_hz
  let transfer = mag(v(if_p) - v(if_n))
  set value = "$&transfer"
  setplot const
  let z_fold_rf = z_fold_rf + $value / 2
  alter itest_fold acmag = 0
  alter itest_if acmag = 1
  ac lin 1 $&fif_hz $&fif_hz
  let transfer = mag(v(if_p) - v(if_n))
  set value = "$&transfer"
  setplot const
  let z_if_if = z_if_if + $value / 2
  ac lin 1 $&frf_hz $&frf_hz
  let transfer = mag(v(if_p) - v(if_n))
  set value = "$&transfer"
  setplot const
  let z_if_rf = z_if_rf + $value / 2
  ac lin 1 $&ftest_hz $&ftest_hz
  let transfer = mag(v(if_p) - v(if_n))
  set value = "$&transfer"
  setplot const
  let z_if_test = z_if_test + $value / 2
end
if $?collapsed
  echo "if common mode out of range in a frozen state"
  quit
end
echo "z_fold_if_ohm = $&z_fold_if"
echo "z_fold_rf_ohm = $&z_fold_rf"
echo "z_if_if_ohm = $&z_if_if"
echo "z_if_rf_ohm = $&z_if_rf"
echo "z_if_test_ohm = $&z_if_test"

* share of the fold current that reaches the if at f_rf, against 10 MHz
let fold_share = (z_fold_rf / z_if_rf) / (z_fold_if / z_if_if)
echo "fold_share = $&fold_share"
set fold_if_ohm = "$&z_fold_if"
set if_test_ohm = "$&z_if_test"

* switching, test current at the if
* each reference column is the if amplitude that the frozen quad would give
alter rfreeze_p r = 1e12
alter rfreeze_n r = 1e12
alter vfreeze_p dc = 0
alter vfreeze_n dc = 0
tran $&max_step_s $&stop_s 0 $&max_step_s
* a failed meas keeps the old value, which then reads as in range
let if_cm = 0
meas tran if_cm avg v(if_p) from=$&settle_s to=$&stop_s
if if_cm < cm_low | if_cm > cm_high
  echo "if common mode out of range with the 10 MHz test current"
  quit
end
let frozen_if = i(vfold_meter) * $fold_if_ohm
let vif = v(if_p) - v(if_n)
wrdata fold_if.txt frozen_if vif
echo "-frf $&fif_hz -fif $&fif_hz -cycles $&cycles_n" > fold_if.tones

* switching, test current at f_lo + f_if, and a test current into the if at twice f_if
alter @itest_fold[sin] = [ 0 $&test_current_a $&frf_hz ]
alter @itest_if[sin] = [ 0 $&test_current_a $&ftest_hz ]
tran $&max_step_s $&stop_s 0 $&max_step_s
let if_cm = 0
meas tran if_cm avg v(if_p) from=$&settle_s to=$&stop_s
if if_cm < cm_low | if_cm > cm_high
  echo "if common mode out of range with the f_lo + f_if test current"
  quit
end
let frozen_if = i(vfold_meter) * $fold_if_ohm
let frozen_test = i(vif_meter) * $if_test_ohm
let vif = v(if_p) - v(if_n)
wrdata fold_lo.txt frozen_if vif
wrdata if_test.txt frozen_test vif
echo "-frf $&frf_hz -fif $&fif_hz -cycles $&cycles_n" > fold_lo.tones
let test_cycles = 2 * cycles_n
echo "-frf $&ftest_hz -fif $&ftest_hz -cycles $&test_cycles" > if_test.tones
.endc
.end
