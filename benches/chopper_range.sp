* chopper on-resistance over the common-mode range: each switch with both terminals at vcm, 0.2 V to vdd - 0.2 V


Vdd vdd 0 {vdd}
Vss vss 0 0

* clock levels
Von on 0 {vdd}
Voff off 0 0

* common mode swept by x from 0.2 V to vdd - 0.2 V
Vx x 0 0
Bcm cm 0 V = 0.2 + v(x) * ({vdd} - 0.4)
Vlo lo cm -0.5m
Vhi hi cm 0.5m

* each cell twice: phase 1 on, then phase 2 on; every output has its own sense source
Vs1 hi s1 0
Vs2 hi s2 0
X1 lo lo s1 s2 on off off on vdd vss sb_chopper_wn3p67_wp7p335_l0p35
Vs3 hi s3 0
Vs4 hi s4 0
X2 lo lo s3 s4 off on on off vdd vss sb_chopper_wn3p67_wp7p335_l0p35
Vs5 hi s5 0
Vs6 hi s6 0
X3 lo lo s5 s6 on off off on vdd vss sb_chopper_wn4_wp8_l0p35
Vs7 hi s7 0
Vs8 hi s8 0
X4 lo lo s7 s8 off on on off vdd vss sb_chopper_wn4_wp8_l0p35
Vs9 hi s9 0
Vs10 hi s10 0
X5 lo lo s9 s10 on off off on vdd vss sb_chopper_wn13p085_wp13p085_l0p35
Vs11 hi s11 0
Vs12 hi s12 0
X6 lo lo s11 s12 off on on off vdd vss sb_chopper_wn13p085_wp13p085_l0p35

.control
dc Vx 0 1 0.0025
let vcm = v(cm)

* worst switch of each cell along the range
let ra = (1m / i(Vs1) + 1m / i(Vs2) + abs(1m / i(Vs1) - 1m / i(Vs2))) / 2
let rb = (1m / i(Vs3) + 1m / i(Vs4) + abs(1m / i(Vs3) - 1m / i(Vs4))) / 2
let wn3p67 = (ra + rb + abs(ra - rb)) / 2
let ra = (1m / i(Vs5) + 1m / i(Vs6) + abs(1m / i(Vs5) - 1m / i(Vs6))) / 2
let rb = (1m / i(Vs7) + 1m / i(Vs8) + abs(1m / i(Vs7) - 1m / i(Vs8))) / 2
let wn4 = (ra + rb + abs(ra - rb)) / 2
let ra = (1m / i(Vs9) + 1m / i(Vs10) + abs(1m / i(Vs9) - 1m / i(Vs10))) / 2
let rb = (1m / i(Vs11) + 1m / i(Vs12) + abs(1m / i(Vs11) - 1m / i(Vs12))) / 2
let wn13 = (ra + rb + abs(ra - rb)) / 2

* peak over the range
meas dc peak_wn3p67 max wn3p67
meas dc peak_wn4 max wn4
meas dc peak_wn13 max wn13
let ron_range_wn3p67_ohm = peak_wn3p67
print ron_range_wn3p67_ohm
let ron_range_wn4_ohm = peak_wn4
print ron_range_wn4_ohm
let ron_range_wn13_ohm = peak_wn13
print ron_range_wn13_ohm
wrdata chopper_range.txt wn3p67 wn4 wn13
.endc
.end
