* The cells of bench dnl
* welstep_array, extracted by Magic
.subckt welstep_array g0 vdda
C0 g0 vdda 1f
.ends welstep_array
