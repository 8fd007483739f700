ODIRA output noise 20 MHz from the carrier at code 7, an estimate from .noise with the quad held in one state and its folding added
.include bench/load.sp
.param envd=1.0 cdrain=0.44p

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate from .noise with the quad held in one state (p gates high)

.include bench/held_gates.sp

* rread is the instrument, not part of the circuit, so it is noiseless; 100 ohm gives the
* voltage that the differential drain current makes across a 200 ohm differential load
rread read 0 100 noisy=0

* lone rppd of about 10 k for the thermal noise check
irtest 0 rtest dc 0 ac 1
xrtest rtest 0 0 rppd w=1u l=38u
btemp temp_c 0 v=temper

* output network driven as in its own insertion loss bench
inet net_n net_p dc 0 ac 1
cnet_p net_p 0 {cdrain}
cnet_n net_n 0 {cdrain}
xnet net_p net_n 0 net_out odira_load cdrain={cdrain}
rnet net_out 0 50

* klu stays off because it breaks .noise
.control
let vlo = 0.3
let boltzmann = 1.380649e-23

* operating point and held gates
op
let vgq = v(xbias.vgq)
let temp_k = v(temp_c) + 273.15
set temp_k = "$&temp_k"
print vgq
let vg_on = vgq + vlo
let vg_off = vgq - vlo
alter vgp32 dc = vg_on
alter vgp16 dc = vg_on
alter vgp8a dc = vg_on
alter vgp4 dc = vg_on
alter vgp2 dc = vg_on
alter vgp1a dc = vg_on
alter vgp1b dc = vg_on
alter vgn32 dc = vg_off
alter vgn16 dc = vg_off
alter vgn8a dc = vg_off
alter vgn4 dc = vg_off
alter vgn2 dc = vg_off
alter vgn1a dc = vg_off
alter vgn1b dc = vg_off
op
let idrain_p = i(vsense_p)
let idrain_n = i(vsense_n)
print idrain_p idrain_n

* rppd resistance and noise against 4kTR
ac lin 1 1meg 1meg
let r_rppd = mag(v(rtest))
set r_rppd = "$&r_rppd"
setplot new
noise v(rtest) irtest lin 1 1meg 1meg
let rppd_noise_ratio = onoise_spectrum^2 / (4*boltzmann*$temp_k*$r_rppd)
print rppd_noise_ratio
* written so that a missing ratio also takes the failing branch
if (rppd_noise_ratio > 0.8) & (rppd_noise_ratio < 1.25)
  echo "rppd makes its thermal noise in .noise"
else
  echo "error: rppd is silent or wrong in .noise, so the output noise estimate would be void and is not given"
  quit 1
end

* output network insertion loss at 2.46 GHz
ac lin 1 2.46g 2.46g
let il_db = 10*log10((0.5*200) / (mag(v(net_out))^2/(2*50)))
print il_db
set il_db = "$&il_db"

* the quad multiplies the drain current by a +-1 square wave, whose odd harmonic k moves noise from
* k*f0 -+ 20 MHz to 20 MHz above the carrier with a power gain of (2/(pi k))^2. the estimate takes the
* baseband with k = 1 and the bands 20 MHz either side of 2, 4 and 6 times f0, each with the harmonic
* that moves it (m*f0 - 20 MHz with k = m+1, m*f0 + 20 MHz with k = m-1). for white noise these give
* 2.32 times the baseband term, against pi^2/4 = 2.47 for every band, so the bands above 6*f0 would add
* under 0.3 dB
setplot new
noise v(read) vep lin 1 20meg 20meg
let n_baseband_dbm_hz = 10*log10(onoise_spectrum^2/200/1e-3) + 10*log10((2/pi)^2) - $il_db
print n_baseband_dbm_hz
set n_baseband = "$&n_baseband_dbm_hz"

* bands near even multiples of f0 = 2.44 GHz
let f0 = 2.44e9
set f0 = "$&f0"
set folded_mw_hz = 0
foreach multiple 2 4 6
  foreach side -1 1
    setplot new
    let f_band = $multiple*$f0 + $side*20e6
    let harmonic = $multiple - $side
    set f_band = "$&f_band"
    set harmonic = "$&harmonic"
    noise v(read) vep lin 1 $f_band $f_band
    let n_band_dbm_hz = 10*log10(onoise_spectrum^2/200/1e-3) + 10*log10((2/(pi*$harmonic))^2) - $il_db
    let folded_mw_hz = $folded_mw_hz + 10^(n_band_dbm_hz/10)
    set folded_mw_hz = "$&folded_mw_hz"
    if $side < 0
      echo "n_{$multiple}f0_minus_dbm_hz = $&n_band_dbm_hz"
    else
      echo "n_{$multiple}f0_plus_dbm_hz = $&n_band_dbm_hz"
    end
  end
end
let n_folded_dbm_hz = 10*log10($folded_mw_hz)
print n_folded_dbm_hz

* noise made at rf goes straight through the held quad
setplot new
noise v(read) vep lin 1 2.46g 2.46g
let n_rf_dbm_hz = 10*log10(onoise_spectrum^2/200/1e-3) - $il_db
print n_rf_dbm_hz

let nout_dbm_hz = 10*log10(10^($n_baseband/10) + $folded_mw_hz + 10^(n_rf_dbm_hz/10))
print nout_dbm_hz
.endc
.end
