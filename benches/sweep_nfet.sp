nfet_01v8 current-density sweep at l=0.15 for the switching quad
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.param vsb=0

* the gate loop holds vds at 0.6 v for the drain current set by idrain
* cdrain shorts the drain at ac, so the loop is open there and cgg is measured alone
vsource s 0 {vsb}
vdref dref s 0.6
idrain 0 d 10u
egate g 0 d dref 1000
cdrain d 0 1
vgac gac g dc 0 ac 1
xn d gac s 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
.nodeset v(d)=0.6

* cgg comes from the gate current at 100 mhz, so overlap and fringe are in it
.control
set num_threads=1
compose densities values 5 10 20 30 40 50 60 70 80 90 100 120 140 160 180 200 250 300 350 400
let count = length(densities)
let ftlist = vector(count)
foreach bias 0 0.45
  alterparam vsb = $bias
  reset
  echo
  echo vsb $bias v, vds 0.6 v, w 3 um in 3 fingers, l 0.15 um
  echo density_ua_um vgs_v gm_id_per_v ft_ghz
  let k = 0
  while k < count
    let current = densities[k]*3e-6
    alter idrain dc = current
    ac lin 1 1e8 1e8
    let density = const.densities[const.k]
    let vgs = @m.xn.msky130_fd_pr__nfet_01v8[vgs]
    let gm = @m.xn.msky130_fd_pr__nfet_01v8[gm]
    let gmid = gm/@m.xn.msky130_fd_pr__nfet_01v8[id]
    let ftghz = gm*1e8/abs(imag(i(vgac)))/1e9
    let const.ftlist[const.k] = ftghz
    echo $&density $&vgs $&gmid $&ftghz
    destroy all
    let k = k + 1
  end
  let peak = vecmax(ftlist)
  let j = 0
  while j < count
    if ftlist[j] >= peak
      let peakdensity = densities[j]
    end
    let j = j + 1
  end
  echo peak ft $&peak ghz at $&peakdensity ua/um, vsb $bias v
end
.endc
.end
