# The pair of stamp_pair.toml with its default dummies written out, which
# draws the same cell under the same name
[[cell]]
name = "sb_pair_nfet_w1_l0p5_nf4_d2"
generator = "pair"
params = { device = "nfet_01v8", w = 1.0, l = 0.5, nf = 4, dummies = 2 }
