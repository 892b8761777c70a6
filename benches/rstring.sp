* rstring ratio: each pair of resistors in series across VDD, tap voltage against the drawn segment ratio

Vdd vdd 0 {vdd}
Vss vss 0 0

* 1:10 array: R1 over R2 and R3 over R4, body at VSS
X1 vdd n1 n1 vss vdd n3 n3 vss vss sb_rstring_w0p35_l6p8_s2_20_2_20_d1

* 1:2 divider: R1 over R2, whose two segments meet at R2T1
X2 vdd m2 m2 vss t2 vss sb_rstring_w0p69_l4_s1_2_t2x1_d1

* the shortest bodies: a 1:1 divider, and one resistor against the kit's own segment
X3 vdd k3 k3 vss vss sb_rstring_w0p35_l0p51_s2_2_d1
X4 vdd q4 vss sb_rstring_w5p73_l0p51_s1_d1
Vq4 q4 q4r 0
Xr4 q4r vss vss sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=0.51

* the OTA's first nulling resistor, two segments against two of the kit's own
X5 vdd z5 vss sb_rstring_w0p35_l5p6_s2_d1
Vz5 z5 z5r 0
Xr5a z5r z5m vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=5.6
Xr5b z5m vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=5.6

* the OTA's second nulling resistor, of 6.5 um segments, against two of the kit's own
X6 vdd z6 vss sb_rstring_w0p35_l6p5_s2_d1
Vz6 z6 z6r 0
Xr6a z6r z6m vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=6.5
Xr6b z6m vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=6.5

* the resized OTA's nulling resistor of 6 um segments, against two of the kit's own
X7 vdd z7 vss sb_rstring_w0p35_l6_s2_d1
Vz7 z7 z7r 0
Xr7a z7r z7m vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=6
Xr7b z7m vss vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=6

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
let ratio_err_pct = (v(k3) / (v(vdd) - v(k3)) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(q4) / (v(vdd) - v(q4)) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(z5) / (v(vdd) - v(z5)) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(z6) / (v(vdd) - v(z6)) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (v(z7) / (v(vdd) - v(z7)) - 1) * 100
print ratio_err_pct

* each ratio once more under its own name, for its sigma over samples
let ratio_r1_r2_pct = (v(n1) / (v(vdd) - v(n1)) / 10 - 1) * 100
print ratio_r1_r2_pct
let ratio_r3_r4_pct = (v(n3) / (v(vdd) - v(n3)) / 10 - 1) * 100
print ratio_r3_r4_pct
let ratio_divider_pct = (v(m2) / (v(vdd) - v(m2)) / 2 - 1) * 100
print ratio_divider_pct
let ratio_tap_pct = (v(t2) / (v(m2) - v(t2)) - 1) * 100
print ratio_tap_pct
let ratio_short_pct = (v(k3) / (v(vdd) - v(k3)) - 1) * 100
print ratio_short_pct
let ratio_single_pct = (v(q4) / (v(vdd) - v(q4)) - 1) * 100
print ratio_single_pct
let ratio_nulling_pct = (v(z5) / (v(vdd) - v(z5)) - 1) * 100
print ratio_nulling_pct
let ratio_nulling_l6p5_pct = (v(z6) / (v(vdd) - v(z6)) - 1) * 100
print ratio_nulling_l6p5_pct
let ratio_nulling_l6_pct = (v(z7) / (v(vdd) - v(z7)) - 1) * 100
print ratio_nulling_l6_pct
.endc
.end
