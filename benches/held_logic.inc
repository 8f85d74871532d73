* search logic held as after calibration: comparator off, FAST low, code 32
vcmp_en cmp_en 0 0
vfast fast 0 0
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
