Comparator DC transfer and offset against common mode

* ============================================================================
* comp_dc.spice   Comparator offset, transfer and input headroom
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_comp.spice
.include sg13g2_stdcell.spice

.param vcm=1.0

* ------------------------------------------------------------- supplies ---
vdda   vdda   0  {vdd}
vddl   vddl   0  {vddl}
vddlc  vddlc  0  {vddl}

* --------------------------------------------------------------- enable ---
* testh and testhb from the reference block's level shifter
ven    ens    0  {vdd}
venb   enbs   0  0
ren    ens    en     10k
renb   enbs   enb    10k

* ----------------------------------------------------------------- bias ---
* Cascoded PMOS copy in the reference block, about 100 Mohm
ibias  vdda   ibias  5u
ribias vdda   ibias  100meg

* --------------------------------------------------------------- inputs ---
* VTHR from the tester, SENSE from the 8 kohm sense resistor
vthr   vthr   0  {vcm}
vsense vsense 0  {vcm}
rthr   vthr   inp    1k
rsense vsense inn    8k

* ------------------------------------------------------------------ dut ---
xdut   inp  inn  out  ibias  en  enb  vdda  vddl  0  welstep_comp

* ----------------------------------------------------------------- load ---
xload  outb   out    vddlc  0  sg13g2_inv_1
xwire  out    0      cparasitic  c=3f

.option num_threads=1

.control
  save v(out) v(vddl) v(ibias) @n.xdut.xmp2.nsg13_hv_pmos[vgt] @n.xdut.xmp2.nsg13_hv_pmos[vds]
  + @n.xdut.xmp2.nsg13_hv_pmos[vdss] @n.xdut.xmp1.nsg13_hv_pmos[vds]
  + @n.xdut.xmp1.nsg13_hv_pmos[vdss]
  let pair_vov_mv   = 0
  let tail_vdsat_mv = 0
  let pair_room_mv  = 1e6
  let tail_room_mv  = 1e6
  let ibias_pin_v   = 0

  foreach tag 05 10 15 16
    let cm = $tag / 10
    alterparam vcm = $&cm
    reset

* coarse sweep, output swing for 1 mV either side
    let lo = cm - 0.01
    let hi = cm + 0.01
    dc vthr $&lo $&hi 20u
    let half = v(vddl)[0] / 2
    meas dc vcoarse when v(out) = $&half
    let below = vcoarse - 1m
    let above = vcoarse + 1m
    meas dc out_below find v(out) at = $&below
    meas dc out_above find v(out) at = $&above
    let swing = (out_above - out_below) / v(vddl)[0] * 100
    echo "swing_1mv_cm{$tag}_pct = $&swing"

* trip point in 0.5 uV steps
    let lo = vcoarse - 100u
    let hi = vcoarse + 100u
    dc vthr $&lo $&hi 0.5u
    let half = v(vddl)[0] / 2
    meas dc vtrip when v(out) = $&half
    let offset = (vtrip - cm) * 1000
    echo "offset_cm{$tag}_mv = $&offset"

* headroom with the input held at the trip point
    alter vthr dc = $&vtrip
    op
    let vov   = @n.xdut.xmp2.nsg13_hv_pmos[vgt]
    let vdsat = @n.xdut.xmp1.nsg13_hv_pmos[vdss]
    let pair_room = @n.xdut.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xmp2.nsg13_hv_pmos[vdss]
    let tail_room = @n.xdut.xmp1.nsg13_hv_pmos[vds] - vdsat
    let const.pair_vov_mv   = max(const.pair_vov_mv, vov * 1000)
    let const.tail_vdsat_mv = max(const.tail_vdsat_mv, vdsat * 1000)
    let const.pair_room_mv  = min(const.pair_room_mv, pair_room * 1000)
    let const.tail_room_mv  = min(const.tail_room_mv, tail_room * 1000)
    let const.ibias_pin_v   = max(const.ibias_pin_v, v(ibias))
  end

  echo "pair_vov_mv = $&const.pair_vov_mv"
  echo "tail_vdsat_mv = $&const.tail_vdsat_mv"
  echo "pair_room_mv = $&const.pair_room_mv"
  echo "tail_room_mv = $&const.tail_room_mv"
  echo "ibias_pin_v = $&const.ibias_pin_v"
.endc

.end
