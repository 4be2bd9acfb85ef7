pfet_01v8 current density sweep at l=0.18, the input pair's length

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option num_threads=1
.temp 27

* one 3 um finger with its source 0.3 v under the body, as in the pair
vbody body 0 1.8
vsource source 0 1.5
vgate gate 0 dc 0.5 ac 1
vdrain drain 0 0.9
hsense sense 0 vdrain 1
xm1 drain gate source body sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set numdgt=4
let frequency = 2.41e9
let finger = 3
let kt4 = 4 * 1.380649e-23 * 300.15

* gate resistance of one finger contacted at one end, 48 ohm/sq poly
let rgate = 48 * finger / (3 * 0.18)

echo "density_ua_um  vsg_v  gm_id_per_v  ft_ghz  gamma  nfmin_db"
foreach vsg 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.4 1.5 1.6 1.7 1.8
  alter vgate dc = 1.5 - $vsg
  op
  let id = @m.xm1.msky130_fd_pr__pfet_01v8[id]
  let gm = @m.xm1.msky130_fd_pr__pfet_01v8[gm]
  let cgg = @m.xm1.msky130_fd_pr__pfet_01v8[cgg]
  set id = "$&id"
  set gm = "$&gm"
  set cgg = "$&cgg"

  noise v(sense) vgate lin 1 2.41e9 2.41e9
  let density = 1e6 * $id / finger
  let gmid = $gm / $id
  let ft = $gm / (2 * pi * $cgg)
  let gamma = $gm * inoise_spectrum^2 / kt4

* Fukui form with the simulated channel noise: Fmin = 1 + 2 (f/fT) sqrt(gamma gm Rg)
  let nfmin = 10 * log10(1 + 2 * (frequency / ft) * sqrt(gamma * $gm * rgate))
  let ftg = ft / 1e9
  echo "$&density  $vsg  $&gmid  $&ftg  $&gamma  $&nfmin"
  destroy all
end
.endc

.end
