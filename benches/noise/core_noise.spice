Welstep output current noise at code 255

* ============================================================================
* core_noise.spice   Analog core output current noise
* ============================================================================

.include $ROOT/spice/welstep.spice

* KLU breaks .noise, so the solver is named here
.option sparse

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance. The ideal source
* is noiseless, so a real bench adds its own noise times iref_gain.
ibench iref  0  dc 10u  ac 1
rbench iref  0  1g

* ----------------------------------------------------------------- inputs ---
* Code 255 through 1 kOhm, latches transparent, test path off
vcode  ones  0  {vddl}
rd0  ones d0   1k
rd1  ones d1   1k
rd2  ones d2   1k
rd3  ones d3   1k
rd4  ones d4   1k
rd5  ones d5   1k
rd6  ones d6   1k
rd7  ones d7   1k
rd8  ones d8   1k
rd9  ones d9   1k
rd10 ones d10  1k
rd11 ones d11  1k
rle  ones  lenable  1k
rdrange drange 0  1k

rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg

* ------------------------------------------------------------------- load ---
* IOUT held at 1.0 V. hsense turns the current into 1 V per A for .noise.
vout   iout   0  1.0
hsense sense  0  vout  1

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp comp 0 5f

.control
  let iout_ua      = 0
  let on_gate_max  = 0
  let off_gate_min = 1e3
  let latch_min    = 1e3

* code 255 held, no latch left between the rails
  op
  let const.iout_ua = i(vout) * 1e6
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let const.on_gate_max  = max(const.on_gate_max, v(xdut.xdrv{$bit}.go))
    let const.off_gate_min = min(const.off_gate_min, v(xdut.xdrv{$bit}.gd))
    let const.latch_min    = min(const.latch_min, v(xdut.xdrv{$bit}.dl))
  end
  echo "iout_ua = $&const.iout_ua"
  echo "on_gate_max_v = $&const.on_gate_max"
  echo "off_gate_min_v = $&const.off_gate_min"
  echo "latch_min_v = $&const.latch_min"

* noise from 10 Hz to 1 MHz
* dec 10 from 10 Hz puts 1 kHz at index 20 and 100 kHz at index 40
  noise v(sense) ibench dec 10 10 1meg
  setplot noise1
  let f_low_hz      = frequency[20]
  let f_high_hz     = frequency[40]
  let noise_1k_pa   = onoise_spectrum[20] * 1e12
  let noise_100k_pa = onoise_spectrum[40] * 1e12
  let iref_gain     = onoise_spectrum[20] / inoise_spectrum[20]
  setplot noise2
  let noise_total_na = onoise_total * 1e9
  echo "f_low_hz = $&noise1.f_low_hz"
  echo "f_high_hz = $&noise1.f_high_hz"
  echo "noise_1k_pa = $&noise1.noise_1k_pa"
  echo "noise_100k_pa = $&noise1.noise_100k_pa"
  echo "iref_gain = $&noise1.iref_gain"
  echo "noise_total_na = $&noise_total_na"
  rusage time
.endc

.end
