* The cells of bench trip
* welstep_array
.subckt welstep_array g0 vdda
.ends welstep_array
