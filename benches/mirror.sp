* mirror ratio: each output held at the input's drain voltage, then 0.3 V above and below it

Vdd vdd 0 {vdd}
Vss vss 0 0

* nfet 1:4, input 2 uA
Iin1 vdd din1 2u
X1 din1 dout1 vss vss sb_mirror_nfet_w1_l1_nf2_r4_d2
E1 h1 vss din1 vss 1
Vo1 h1 dout1 0

* nfet 1:1, input 10 uA
Iin2 vdd din2 10u
X2 din2 dout2 vss vss sb_mirror_nfet_w5_l2_nf12_r1_d2
E2 h2 vss din2 vss 1
Vo2 h2 dout2 0

* pfet_01v8_lvt 1:1:1, input 4 uA
Iin3 din3 vss 4u
X3 din3 dout3a dout3b vdd vdd sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2
E3a h3a vss din3 vss 1
Vo3a dout3a h3a 0
E3b h3b vss din3 vss 1
Vo3b dout3b h3b 0

* pfet_01v8_lvt 1:1, input 10 uA
Iin4 din4 vss 10u
X4 din4 dout4 vdd vdd sb_mirror_pfetlvt_w5_l2_nf12_r1_d2
E4 h4 vss din4 vss 1
Vo4 dout4 h4 0

* pfet_01v8_lvt 1:1 of the widest fingers, input 20 uA
Iin5 din5 vss 20u
X5 din5 dout5 vdd vdd sb_mirror_pfetlvt_w27p015_l1_nf4_r1_d2
E5 h5 vss din5 vss 1
Vo5 dout5 h5 0

* nfet 1:1 of the OTA's steering mirror, input 1 uA
Iin6 vdd din6 1u
X6 din6 dout6 vss vss sb_mirror_nfet_w1_l8_nf4_r1_d2
E6 h6 vss din6 vss 1
Vo6 h6 dout6 0

.control
op
let ratio_err_pct = (i(Vo1) / (4 * 2u) - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo2) / 10u - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo3a) / 4u - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo3b) / 4u - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo4) / 10u - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo5) / 20u - 1) * 100
print ratio_err_pct
let ratio_err_pct = (i(Vo6) / 1u - 1) * 100
print ratio_err_pct


* The outputs are held at fixed voltages 0.3 V above and below the input's
* drain voltage of the operating point above, not at ones that follow DIN:
* a mirror whose gates sit on an output would carry its input along with a
* following hold and read like a good one.

* take the holds from the operating point: with its follower stopped, an n
* output sits at minus its sense source's voltage and a p output at plus it
let hold = -(v(din1) + 0.3)
set hi1 = $&hold
let hold = -(v(din1) - 0.3)
set lo1 = $&hold
let hold = -(v(din2) + 0.3)
set hi2 = $&hold
let hold = -(v(din2) - 0.3)
set lo2 = $&hold
let hold = v(din3) + 0.3
set hi3 = $&hold
let hold = v(din3) - 0.3
set lo3 = $&hold
let hold = v(din4) + 0.3
set hi4 = $&hold
let hold = v(din4) - 0.3
set lo4 = $&hold
let hold = v(din5) + 0.3
set hi5 = $&hold
let hold = v(din5) - 0.3
set lo5 = $&hold
let hold = -(v(din6) + 0.3)
set hi6 = $&hold
let hold = -(v(din6) - 0.3)
set lo6 = $&hold

* stop the followers
alter @E1[gain] = 0
alter @E2[gain] = 0
alter @E3a[gain] = 0
alter @E3b[gain] = 0
alter @E4[gain] = 0
alter @E5[gain] = 0
alter @E6[gain] = 0

* hold every output 0.3 V above its input
alter Vo1 dc = $hi1
alter Vo2 dc = $hi2
alter Vo3a dc = $hi3
alter Vo3b dc = $hi3
alter Vo4 dc = $hi4
alter Vo5 dc = $hi5
alter Vo6 dc = $hi6
op
let ratio_hi_pct = (i(Vo1) / (4 * 2u) - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo2) / 10u - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo3a) / 4u - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo3b) / 4u - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo4) / 10u - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo5) / 20u - 1) * 100
print ratio_hi_pct
let ratio_hi_pct = (i(Vo6) / 1u - 1) * 100
print ratio_hi_pct

* hold every output 0.3 V below its input
alter Vo1 dc = $lo1
alter Vo2 dc = $lo2
alter Vo3a dc = $lo3
alter Vo3b dc = $lo3
alter Vo4 dc = $lo4
alter Vo5 dc = $lo5
alter Vo6 dc = $lo6
op
let ratio_lo_pct = (i(Vo1) / (4 * 2u) - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo2) / 10u - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo3a) / 4u - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo3b) / 4u - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo4) / 10u - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo5) / 20u - 1) * 100
print ratio_lo_pct
let ratio_lo_pct = (i(Vo6) / 1u - 1) * 100
print ratio_lo_pct
.endc
.end
