* mirror ratio error against the output's drain voltage, 0.2 V to vdd - 0.2 V

Vdd vdd 0 {vdd}
Vss vss 0 0

* the output voltage, swept by x and referred to VSS, on node on for every output, n and p
Vx x 0 0
Bn on 0 V = 0.2 + v(x) * ({vdd} - 0.4)

* nfet 1:4, input 2 uA
Iin1 vdd din1 2u
X1 din1 dout1 vss vss sb_mirror_nfet_w1_l1_nf2_r4_d2
Vo1 on dout1 0

* nfet 1:1, input 10 uA
Iin2 vdd din2 10u
X2 din2 dout2 vss vss sb_mirror_nfet_w5_l2_nf12_r1_d2
Vo2 on dout2 0

* pfet_01v8_lvt 1:1:1, input 4 uA
Iin3 din3 vss 4u
X3 din3 dout3a dout3b vdd vdd sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2
Vo3a dout3a on 0
Vo3b dout3b on 0

* pfet_01v8_lvt 1:1, input 10 uA
Iin4 din4 vss 10u
X4 din4 dout4 vdd vdd sb_mirror_pfetlvt_w5_l2_nf12_r1_d2
Vo4 dout4 on 0

.control
dc Vx 0 1 0.0025
let vout = v(on)
let e1 = (i(Vo1) / (4 * 2u) - 1) * 100
let e2 = (i(Vo2) / 10u - 1) * 100
let e3 = (i(Vo3a) / 4u - 1) * 100
let e4 = (i(Vo4) / 10u - 1) * 100

* at 0.9 V, and the least and greatest over the range
meas dc at_mid_n14 find e1 when vout=0.9
meas dc at_mid_n11 find e2 when vout=0.9
meas dc at_mid_p111 find e3 when vout=0.9
meas dc at_mid_p11 find e4 when vout=0.9
meas dc least_n14 min e1
meas dc most_n14 max e1
meas dc least_n11 min e2
meas dc most_n11 max e2
meas dc least_p111 min e3
meas dc most_p111 max e3
meas dc least_p11 min e4
meas dc most_p11 max e4
wrdata mirror_swing.txt vout e1 e2 e3 e4
.endc
.end
