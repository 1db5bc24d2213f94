Welstep array group currents at 1.0 V from a kit-device bias

* ============================================================================
* array_dc.spice   Group currents of the array alone
* ============================================================================

* --------------------------------------------------------------- supplies ---
* The supply and the held drains follow ramp, which the DC sweep sets at 1
* alone. With the configuration's pivot ratio of 0.1 the direct operating
* point of the resistive extraction converges after one gmin stepping, in
* 20 to 30 s at each corner; a ramp from zero took 4 to 11 minutes at the
* slow corner, and its currents differed by one factor of 1e-4, which no
* DNL sees (design notes, note 50).
vramp ramp  0  1
bvdda vdda  0  v = {vdd} * v(ramp)

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench vbp  0  i = 10u * (1 - exp(-max(v(vbp), 0) / 50m)) + v(vbp) / 1g

* Cascoded diode of ten unit stacks, so each unit carries 1 uA
xrs0  rs0  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc0  vbp  vbc  rs0   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs1  rs1  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc1  vbp  vbc  rs1   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs2  rs2  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc2  vbp  vbc  rs2   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs3  rs3  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc3  vbp  vbc  rs3   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs4  rs4  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc4  vbp  vbc  rs4   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs5  rs5  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc5  vbp  vbc  rs5   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs6  rs6  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc6  vbp  vbc  rs6   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs7  rs7  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc7  vbp  vbc  rs7   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs8  rs8  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc8  vbp  vbc  rs8   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode
xrs9  rs9  vbp  vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source
xrc9  vbp  vbc  rs9   vdda  sg13_hv_pmos  w=2u    l=2u  ng=1  m=1   $ unit cascode

* Cascode bias as in the reference block, one PMOS drop below VDDA at 2 uA
xbs0  nbias  vbp    vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source copy
xbs1  nbias  vbp    vdda  vdda  sg13_hv_pmos  w=3u    l=7u  ng=1  m=1   $ unit source copy
xbn0  nbias  nbias  0     0     sg13_hv_nmos  w=1u    l=4u  ng=1  m=1   $ long for matching
xbn1  vbc    nbias  0     0     sg13_hv_nmos  w=1u    l=4u  ng=1  m=1   $ mirror of xbn0
xbd0  vbc    vbc    vdda  vdda  sg13_hv_pmos  w=2u    l=7u  ng=1  m=1   $ VBC diode of the 1 uA range

* -------------------------------------------------------------------- dut ---
* Every group drain is held at 1.0 V, and its own zero-volt source reads it
bhold hold  0  v = min(1.0, {vdd} * v(ramp))
vg0   g0   hold  0
vg1   g1   hold  0
vg2   g2   hold  0
vg3   g3   hold  0
vg4   g4   hold  0
vg5   g5   hold  0
vg6   g6   hold  0
vg7   g7   hold  0
vg8   g8   hold  0
vg9   g9   hold  0
vg10  g10  hold  0
vg11  g11  hold  0

xdut  g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vbc vdda 0  welstep_array

.control
  set wr_singlescale
  set wr_vecnames
  dc vramp 1 1 0.1
  wrdata groups.txt v(hold) i(vg0) i(vg1) i(vg2) i(vg3) i(vg4) i(vg5) i(vg6)
+   i(vg7) i(vg8) i(vg9) i(vg10) i(vg11)
  rusage time
.endc
.end
