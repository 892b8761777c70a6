* mirror ratio under mismatch: each output held at the input's drain voltage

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
let ratio_n14_pct = (i(Vo1) / (4 * 2u) - 1) * 100
print ratio_n14_pct
let ratio_n11_pct = (i(Vo2) / 10u - 1) * 100
print ratio_n11_pct
let ratio_lvt111a_pct = (i(Vo3a) / 4u - 1) * 100
print ratio_lvt111a_pct
let ratio_lvt111b_pct = (i(Vo3b) / 4u - 1) * 100
print ratio_lvt111b_pct
let ratio_lvt11_pct = (i(Vo4) / 10u - 1) * 100
print ratio_lvt11_pct
let ratio_lvt11_w27_pct = (i(Vo5) / 20u - 1) * 100
print ratio_lvt11_w27_pct
let ratio_n11_l8_pct = (i(Vo6) / 1u - 1) * 100
print ratio_n11_l8_pct
.endc
.end
