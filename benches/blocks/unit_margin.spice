Unit source margin above saturation in both ranges

* ============================================================================
* unit_margin.spice   Source VSD less its saturation voltage, code 255
* ============================================================================

.include $ROOT/spice/welstep.spice

* The sign-off options, without which the operating points at the slow
* corner stall in gmin stepping
.option num_threads=1 reltol=1e-4 rshunt=1e12 klu

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}
.csparam logic_high = {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Code 255 through 1 kOhm, latches transparent, RANGE set from the control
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
vrange  rangein 0  0
rdrange rangein drange 1k

rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg

* ------------------------------------------------------------------- load ---
vout  iout  0  2.0

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp comp 0 5f

* The margin is read on a unit of T1 and on the single unit of B0, whose
* switch drops less
.control
  foreach range 0 1
    if $range = 0
      alter vrange dc = 0
    else
      alter vrange dc = $&logic_high
    end
    foreach out 2.0 2.4
      alter vout dc = $out
      op
      let segment_mv = 1000 * (@n.xdut.xarray.xu_t1_0.xm1.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu_t1_0.xm1.nsg13_hv_pmos[vdss])
      let single_mv = 1000 * (@n.xdut.xarray.xu_b0_0.xm1.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu_b0_0.xm1.nsg13_hv_pmos[vdss])
      let cascode_mv = 1000 * (@n.xdut.xarray.xu_t1_0.xm2.nsg13_hv_pmos[vds] - @n.xdut.xarray.xu_t1_0.xm2.nsg13_hv_pmos[vdss])
      echo "range $range, iout $out V: segment_margin_mv = $&segment_mv single_margin_mv = $&single_mv cascode_margin_mv = $&cascode_mv"
    end
  end
.endc
.end
