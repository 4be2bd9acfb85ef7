ronquad double-sideband noise figure estimate, quad frozen
.param flo=2.4e9
.param fif=10e6
.csparam frf_hz={flo + fif}
.csparam fif_hz={fif}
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

* temperature readout for the source noise, not part of the circuit
btemp temp_c 0 v=temper

.control
op
let kelvin = op1.temp_c + 273.15

* each frozen state at f_RF, then at the IF
noise v(if_p,if_n) vin lin 1 $&frf_hz $&frf_hz
noise v(if_p,if_n) vin lin 1 $&fif_hz $&fif_hz
alter vlop dc = -0.3
alter vlon dc = 0.3
noise v(if_p,if_n) vin lin 1 $&frf_hz $&frf_hz
noise v(if_p,if_n) vin lin 1 $&fif_hz $&fif_hz
let rf_a = noise1.inoise_spectrum
let if_a = noise2.inoise_spectrum
let rf_b = noise3.inoise_spectrum
let if_b = noise4.inoise_spectrum

* circuit noise, the input-referred noise less the 100 ohm source's own,
* is taken to reach the IF as in the frozen states, while the signal of
* each sideband sees (2/pi)^2 of the frozen gain; an estimate, because
* ngspice has no periodic noise analysis. The loads and the next stage give
* the IF nodes a white noise current, so f_RF refers them as the IF would.
let boltzmann = 1.380649e-23
let source_here = 4 * boltzmann * kelvin * 100
let source_290 = 4 * boltzmann * 290 * 100
let circuit_rf = (rf_a * rf_a + rf_b * rf_b) / 2 - source_here
let circuit_if = (if_a * if_a + if_b * if_b) / 2 - source_here
let nf_frozen_db = 10 * log10(1 + circuit_rf / source_290)
let nf_dsb = 10 * log10(1 + circuit_rf * pi * pi / 8 / source_290)
let nf_dsb_if = 10 * log10(1 + circuit_if * pi * pi / 8 / source_290)
echo "nf_frozen_db = $&nf_frozen_db"
echo "nf_dsb_db = $&nf_dsb"
echo "nf_dsb_if_db = $&nf_dsb_if"
.endc
.end
