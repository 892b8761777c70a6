# The entry of stamp_pair.toml spelt otherwise: keys in another order, the
# parameters as a sub-table, and the lengths written 1.00 and 5e-1
[[cell]]
generator = 'pair'
name = "sb_pair_nfet_w1_l0p5_nf4_d2"

[cell.params]
nf = 4
l = 5e-1
w = 1.00
device = 'nfet_01v8'
