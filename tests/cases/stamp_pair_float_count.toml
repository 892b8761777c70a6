# The pair of stamp_pair.toml with its finger count written as a float,
# which a count refuses
[[cell]]
name = "sb_pair_nfet_w1_l0p5_nf4_d2"
generator = "pair"
params = { device = "nfet_01v8", w = 1.0, l = 0.5, nf = 4.0 }
