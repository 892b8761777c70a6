* chopper on-resistance: each switch with both terminals at 0.9 V

.param vmid=0.9 dv=1m

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock levels
Von on 0 {vdd}
Voff off 0 0

* inputs 0.5 mV below and outputs 0.5 mV above mid-supply
Vlo lo 0 {vmid - dv / 2}
Vhi hi 0 {vmid + dv / 2}

* each cell twice: phase 1 on, then phase 2 on; every output has its own
* sense source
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
op
* OP then ON of each copy: IP-OP and IN-ON in phase 1, IN-OP and IP-ON in phase 2
let ron_ohm = 1m / i(Vs1)
print ron_ohm
let ron_ohm = 1m / i(Vs2)
print ron_ohm
let ron_ohm = 1m / i(Vs3)
print ron_ohm
let ron_ohm = 1m / i(Vs4)
print ron_ohm
let ron_ohm = 1m / i(Vs5)
print ron_ohm
let ron_ohm = 1m / i(Vs6)
print ron_ohm
let ron_ohm = 1m / i(Vs7)
print ron_ohm
let ron_ohm = 1m / i(Vs8)
print ron_ohm
let ron_ohm = 1m / i(Vs9)
print ron_ohm
let ron_ohm = 1m / i(Vs10)
print ron_ohm
let ron_ohm = 1m / i(Vs11)
print ron_ohm
let ron_ohm = 1m / i(Vs12)
print ron_ohm
.endc
.end
