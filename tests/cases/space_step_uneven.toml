# Search space of rx_amp for fatcasc size. Every field not named here keeps its value in the base design point.
# Each bound must lie within the netlister's bounds for the field and within the device tables.
cell = "rx_amp"

# Nx only where the npn13G2 table has curves
[[variable]]
name = "q1_nx"
fields = ["q1.nx"]
choices = [4, 6, 8, 10]

[[variable]]
name = "q2_nx"
fields = ["q2.nx"]
choices = [2, 3, 4, 6]

[[variable]]
name = "rl_l_um"
fields = ["rl.l_um"]
low = 1.0
high = 2.6
step = 0.01

[[variable]]
name = "rb_l_um"
fields = ["rb.l_um"]
low = 2.0
high = 10.0
step = 0.1

# Square plates, so that C/10 can still be drawn: 3.8 um gives 22.3 fF at the typical corner
[[variable]]
name = "cc_side_um"
fields = ["cc.w_um", "cc.l_um"]
low = 3.8
high = 8.0
step = 0.05

[[variable]]
name = "rref_l_um"
fields = ["rref.l_um"]
low = 18.0
high = 32.0
step = 0.3

# MT keeps the 7 um finger of MR, so the mirror ratio moves in steps of half a reference
[[variable]]
name = "mt_fingers"
fields = ["mt.ng"]
low = 30
high = 50
width_per_finger_um = 7.0

[[variable]]
name = "rs1_l_um"
fields = ["rs1.l_um"]
low = 0.5
high = 1.6
step = 0.05

[[variable]]
name = "rs2_l_um"
fields = ["rs2.l_um"]
low = 0.5
high = 1.6
step = 0.05

[[variable]]
name = "rs3_l_um"
fields = ["rs3.l_um"]
low = 14.0
high = 26.0
step = 0.5
