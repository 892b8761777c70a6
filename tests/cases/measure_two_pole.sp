* two-pole loop of DC gain 1e4 with poles at 100 Hz and 2 MHz
Vin in 0 dc 0 ac 1
G1 0 first in 0 1m
R1 first 0 10meg
C1 first 0 {1 / (8 * atan(1) * 100 * 10meg)}
E1 buffered 0 first 0 1
R2 buffered out 1k
C2 out 0 {1 / (8 * atan(1) * 2meg * 1k)}

.control
ac dec 50 1 1e9
let loop_db = db(v(out))
let loop_deg = 180 * cph(v(out)) / pi
wrdata ac.txt loop_db loop_deg
wrdata ac_complex.txt v(out)
set wr_singlescale
set wr_vecnames
wrdata ac_named.txt loop_db loop_deg
.endc
.end
