ronquad reference start-up from a supply ramp
.include cells/ronquad_core.spice
.include cells/ronquad.spice
.param iref=20u
.csparam iref_a={iref}

* two copies, one for each ramp, pd low throughout
vdd_slow vdd_slow 0 pwl(0 0 10u {vdd})
vdd_fast vdd_fast 0 pwl(0 0 100n {vdd})
vpd pd 0 0

rrf 0 rf 50
vlop lo_src_p 0 0.6
rlop lo_src_p lo_p 50
rlon 0 lo_n 50

xslow vdd_slow 0 rf rf lo_p lo_n if_p_slow if_n_slow pd ronquad
xfast vdd_fast 0 rf rf lo_p lo_n if_p_fast if_n_fast pd ronquad

.control
save @m.xslow.xref.xm_n2.msky130_fd_pr__nfet_01v8[id] @m.xfast.xref.xm_n2.msky130_fd_pr__nfet_01v8[id]
save @m.xslow.xref.xm_su_pull.msky130_fd_pr__pfet_01v8[id] @m.xfast.xref.xm_su_pull.msky130_fd_pr__pfet_01v8[id]
save @m.xslow.xref.xm_su_kick.msky130_fd_pr__nfet_01v8[id] @m.xfast.xref.xm_su_kick.msky130_fd_pr__nfet_01v8[id]
tran 1n 13u 0 2n uic

let ref_slow = @m.xslow.xref.xm_n2.msky130_fd_pr__nfet_01v8[id]
let ref_fast = @m.xfast.xref.xm_n2.msky130_fd_pr__nfet_01v8[id]
let final_slow = ref_slow[length(ref_slow) - 1]
let final_fast = ref_fast[length(ref_fast) - 1]
let branch_slow = abs(@m.xslow.xref.xm_su_pull.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xslow.xref.xm_su_kick.msky130_fd_pr__nfet_01v8[id])
let branch_fast = abs(@m.xfast.xref.xm_su_pull.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xfast.xref.xm_su_kick.msky130_fd_pr__nfet_01v8[id])
let branch_ua = 1e6 * branch_slow[length(branch_slow) - 1]
if branch_fast[length(branch_fast) - 1] > branch_slow[length(branch_slow) - 1]
  let branch_ua = 1e6 * branch_fast[length(branch_fast) - 1]
end
let final_slow_ua = 1e6 * final_slow
let final_fast_ua = 1e6 * final_fast
echo "iref_slow_ua = $&final_slow_ua"
echo "iref_fast_ua = $&final_fast_ua"
echo "branch_ua = $&branch_ua"

* settled means within 2% of the final current, counted from the ramp end
let band_slow = abs(ref_slow - final_slow) - 0.02 * final_slow
let band_fast = abs(ref_fast - final_fast) - 0.02 * final_fast
meas tran last_slow when band_slow=0 cross=last
meas tran last_fast when band_fast=0 cross=last
let settle_slow = last_slow - 10u
let settle_fast = last_fast - 100n
let settle = 0
if settle_slow > settle
  let settle = settle_slow
end
if settle_fast > settle
  let settle = settle_fast
end
let settle = 1e9 * settle

* a dead or runaway reference gives no figure
if final_slow > 0.5 * iref_a & final_slow < 1.5 * iref_a & final_fast > 0.5 * iref_a & final_fast < 1.5 * iref_a
  echo "settle_ns = $&settle"
else
  echo "reference current outside 0.5 to 1.5 times its design value"
end
.endc
.end
