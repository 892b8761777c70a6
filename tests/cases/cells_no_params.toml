[[cell]]
name = "sb_nfet_w0p42_l0p15_nf1"
generator = "mos"
