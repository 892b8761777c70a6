[[cell]]
name = "sb_nfet_w0p42_l0p15_nf1"
generator = "mosfet"
params = { device = "nfet_01v8", w = 0.42, l = 0.15, nf = 1 }
