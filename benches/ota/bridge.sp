* two ota followers on a full resistive bridge
* Four 1 kOhm arms at dR/R = 1 % about a 1.8 V supply give Ud = 18 mV
* between the two mid-points, whose common mode is 0.9 V.
.param ub = 1.8 delta = 0.01
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ib1 vbs ibias1 1u
Ib2 vbs ibias2 1u
Vub ub 0 {ub}
R1 ub a {1k * (1 + delta)}
R2 a 0 {1k * (1 - delta)}
R3 ub b {1k * (1 - delta)}
R4 b 0 {1k * (1 + delta)}
Xa vdd 0 a outa outa ibias1 sb_ota
Xb vdd 0 b outb outb ibias2 sb_ota
Cla outa 0 5p
Rla outa mid 100k
Clb outb 0 5p
Rlb outb mid 100k
Vm mid 0 0.9

.control
op
* the bridge's own difference, then the followers' against (dR/R) Ub
let ud_mv = (v(b) - v(a)) * 1e3
print ud_mv
let ud_err_pct = ((v(outb) - v(outa)) / 18m - 1) * 100
print ud_err_pct
.endc
.end
