# A layout script that sets its floorplan but places no unit
set columns  3
set rows     3
set pitch_x  2.0
set pitch_y  1.0
set groups   {b0 1 t1 2 t2 2 t3 2 t4 2}
