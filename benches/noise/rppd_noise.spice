Noise of one rppd resistor against 4kTR

* ============================================================================
* rppd_noise.spice   Kit poly resistor noise in .noise
* ============================================================================

.lib cornerRES.lib res_typ

* KLU breaks .noise, so the solver is named here
.option sparse

* ------------------------------------------------------------------ bias ---
* 100 nA keeps the flicker noise far below the thermal noise at 1 kHz
ibias  0    top  dc 100n  ac 1

* ------------------------------------------------------------------- dut ---
* About 7.9 kOhm, near the 8 kOhm sense resistor
xres   top  0    0    rppd  w=0.5u  l=15.3u  b=0  m=1

.control
  let r_ohm = 0
  op
  let const.r_ohm = v(top) / 100n

  noise v(top) ibias dec 10 10 1meg
  setplot noise1

* dec 10 from 10 Hz puts 1 kHz at index 20 and 100 kHz at index 40
  let kelvin        = 273.15 + 25
  let thermal       = sqrt(4 * 1.380649e-23 * kelvin * const.r_ohm)
  let f_low_hz      = frequency[20]
  let f_high_hz     = frequency[40]
  let ratio_1k      = onoise_spectrum[20] / thermal
  let ratio_100k    = onoise_spectrum[40] / thermal
  let thermal_nv    = thermal * 1e9
  let noise_1k_nv   = onoise_spectrum[20] * 1e9
  let noise_100k_nv = onoise_spectrum[40] * 1e9
  echo "r_ohm = $&const.r_ohm"
  echo "f_low_hz = $&f_low_hz"
  echo "f_high_hz = $&f_high_hz"
  echo "thermal_nv = $&thermal_nv"
  echo "noise_1k_nv = $&noise_1k_nv"
  echo "noise_100k_nv = $&noise_100k_nv"
  echo "ratio_1k = $&ratio_1k"
  echo "ratio_100k = $&ratio_100k"
.endc

.end
