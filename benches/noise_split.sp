ronquad noise by device group, quad frozen, at the if and near the odd lo harmonics
.param flo=2.4e9
.param fif=10e6
.csparam flo_hz={flo}
.csparam fif_hz={fif}
.csparam f1_hz={flo + fif}
.csparam f3_hz={3 * flo + fif}
.csparam f5_hz={5 * flo + fif}
.include cells/ronquad_core.spice
.include benches/next_stage.spice

vdd vdd 0 {vdd}
vpd pd 0 0

xref vdd 0 pd pd_i en_i vbn vdd ronquad_ref
xbias vdd 0 pd_i en_i vbn vbp vcm_rf vcm_lo vbn_cm ronquad_bias
xcore vdd 0 g_p g_n lg_p lg_n if_p if_n vbp vsink vcm ronquad_core
xcmfb vdd 0 vcm vsink vbn_cm pd_i en_i ronquad_cmfb

* 100 ohm differential source, input on the p side
vin rf_src_p vcm_rf dc 0 ac 1
rgp rf_src_p g_p 50
rgn vcm_rf g_n 50

vlop lo_src_p vcm_lo 0.3
vlon lo_src_n vcm_lo -0.3
rlop lo_src_p lg_p 50
rlon lo_src_n lg_n 50

xnext if_p if_n 0 ronquad_next_stage

* differential test current for the if impedance
itest if_n if_p dc 0 ac 0

btemp temp_c 0 v=temper

.control
op
let kelvin = op1.temp_c + 273.15
echo "-flo $&flo_hz -fif $&fif_hz -kelvin $&kelvin" > split.tones

* every device's noise and the if impedance, each frozen state
foreach state 1 2
  if $state = 2
    alter vlop dc = -0.3
    alter vlon dc = 0.3
  end
  foreach f $&fif_hz $&f1_hz $&f3_hz $&f5_hz
    noise v(if_p,if_n) vin lin 1 $f $f 1
    echo "@@ noise $state $f" >> split.txt
    print all >> split.txt
    alter vin acmag = 0
    alter itest acmag = 1
    ac lin 1 $f $f
    let z_if = mag(v(if_p) - v(if_n))
    echo "@@ impedance $state $f" >> split.txt
    print z_if >> split.txt
    alter vin acmag = 1
    alter itest acmag = 0
  end
end
.endc
.end
