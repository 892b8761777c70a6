* rstring ratio: each pair of resistors in series across VDD, tap voltage against the drawn segment ratio

Vdd vdd 0 {vdd}
Vss vss 0 0

* 1:10 array: R1 over R2 and R3 over R4, body at VSS
X1 vdd n1 n1 vss vdd n3 n3 vss vss sb_rstring_w0p35_l6p8_s2_20_2_20_d1

* 1:2 divider: R1 over R2, whose two segments meet at R2T1
X2 vdd m2 m2 vss t2 vss sb_rstring_w0p69_l4_s1_2_t2x1_d1

.control
op
let ratio_err_pct = (v(n1) / (v(vdd) - v(n1)) / 10 - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(n3) / (v(vdd) - v(n3)) / 10 - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(m2) / (v(vdd) - v(m2)) / 2 - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(t2) / (v(m2) - v(t2)) - 1) * 100
print ratio_err_pct
.endc
.end
