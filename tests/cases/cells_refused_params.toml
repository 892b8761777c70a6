# pfet_01v8_lvt needs L >= 0.35 um
[[cell]]
name = "sb_pfetlvt_w0p42_l0p15_nf1"
generator = "mos"
params = { device = "pfet_01v8_lvt", w = 0.42, l = 0.15, nf = 1 }
