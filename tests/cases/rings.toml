# Guard-ring cases for tests/test_rings.py. Boxes are [x0, y0, x1, y1] in um.

[layers]
tap = [65, 44]
licon = [66, 44]
li1 = [67, 20]
mcon = [67, 44]
met1 = [68, 20]

# One closed ring at the origin, outer box 10.15 x 6.07 um, band 0.29 um.
# The 0.17 um cuts sit on a 0.34 um pitch with one cut centred on each corner.
[drawing]
tap = [[0.0, 0.0, 10.15, 0.29], [0.0, 5.78, 10.15, 6.07], [0.0, 0.29, 0.29, 5.78], [9.86, 0.29, 10.15, 5.78]]
li1 = [[0.0, 0.0, 10.15, 0.29], [0.0, 5.78, 10.15, 6.07], [0.0, 0.29, 0.29, 5.78], [9.86, 0.29, 10.15, 5.78]]
met1 = [[0.0, 0.0, 10.15, 0.29], [0.0, 5.78, 10.15, 6.07], [0.0, 0.29, 0.29, 5.78], [9.86, 0.29, 10.15, 5.78]]
rows = [
    { layers = ["licon", "mcon"], first = [0.06, 0.06, 0.23, 0.23], pitch = [0.34, 0.0], count = 30 },
    { layers = ["licon", "mcon"], first = [0.06, 5.84, 0.23, 6.01], pitch = [0.34, 0.0], count = 30 },
    { layers = ["licon", "mcon"], first = [0.06, 0.40, 0.23, 0.57], pitch = [0.0, 0.34], count = 16 },
    { layers = ["licon", "mcon"], first = [9.92, 0.40, 10.09, 0.57], pitch = [0.0, 0.34], count = 16 },
]

[ring.pring]
name = "qunit.pring"
kind = "p"
outer = [0.0, 0.0, 10.15, 6.07]
width = 0.29
layers = ["tap", "li1", "met1"]
max_cut_gap = 1.0

# Second copy of the drawing, placed 12 um to the right.
[ring.nring]
name = "qunit.nring"
kind = "n"
outer = [12.0, 0.0, 22.15, 6.07]
width = 0.29
layers = ["tap", "li1", "met1"]
max_cut_gap = 1.0

# Each case takes the drawing at every offset in `copies`, removes the `remove`
# boxes, adds the `add` boxes as separate shapes and leaves out the `omit` layers.

[[case]]
name = "closed"
exit = 0
expect = ["ring qunit.pring closed", "rings: 1 checked, 0 failed, 0 input errors"]

[[case]]
name = "closed_in_child_cell"
child = true
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "closed_without_cell_name"
name_cell = false
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "closed_from_abutting_pieces"
remove = { tap = [[3.0, 0.0, 3.2, 0.29]] }
add = { tap = [[3.0, 0.0, 3.105, 0.29], [3.105, 0.0, 3.2, 0.29]] }
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "tap_grid_gap"
remove = { tap = [[3.105, 0.0, 3.110, 0.29]] }
exit = 1
expect = [
    "qunit.pring: gap in tap at (3.105, 0.000)-(3.110, 0.290) um",
    "qunit.pring: tap does not form a closed loop",
    "rings: 1 checked, 1 failed, 0 input errors",
]
absent = ["gap in li1", "gap in met1", "gap in licon", "gap in mcon"]

[[case]]
name = "li1_grid_gap"
remove = { li1 = [[3.105, 0.0, 3.110, 0.29]] }
exit = 1
expect = ["qunit.pring: gap in li1 at (3.105, 0.000)-(3.110, 0.290) um"]
absent = ["gap in tap", "gap in met1"]

[[case]]
name = "met1_grid_gap_on_right_side"
remove = { met1 = [[9.86, 2.0, 10.15, 2.005]] }
exit = 1
expect = ["qunit.pring: gap in met1 at (9.860, 2.000)-(10.150, 2.005) um"]
absent = ["gap in tap", "gap in li1"]

[[case]]
name = "missing_left_side"
remove = { tap = [[0.0, 0.29, 0.29, 5.78]], li1 = [[0.0, 0.29, 0.29, 5.78]], met1 = [[0.0, 0.29, 0.29, 5.78]], licon = [[0.0, 0.29, 0.29, 5.78]], mcon = [[0.0, 0.29, 0.29, 5.78]] }
exit = 1
expect = [
    "qunit.pring: gap in tap at (0.000, 0.290)-(0.290, 5.780) um",
    "qunit.pring: gap in li1 at (0.000, 0.290)-(0.290, 5.780) um",
    "qunit.pring: gap in met1 at (0.000, 0.290)-(0.290, 5.780) um",
    "qunit.pring: gap in licon between tap and li1 at (0.145, 0.230)-(0.145, 5.840) um, 5.610 um",
    "qunit.pring: gap in mcon between li1 and met1 at (0.145, 0.230)-(0.145, 5.840) um, 5.610 um",
]

[[case]]
name = "solid_li1_plate"
add = { li1 = [[0.0, 0.0, 10.15, 6.07]] }
exit = 1
expect = ["qunit.pring: li1 does not form a closed loop"]
absent = ["gap in"]

[[case]]
name = "two_rings_broken_second"
copies = [[0.0, 0.0], [12.0, 0.0]]
rings = ["pring", "nring"]
remove = { li1 = [[15.105, 0.0, 15.110, 0.29]] }
exit = 1
expect = ["ring qunit.pring closed", "qunit.nring: gap in li1 at (15.105, 0.000)-(15.110, 0.290) um", "rings: 2 checked, 1 failed, 0 input errors"]
absent = ["qunit.pring:", "ring qunit.nring closed"]

[[case]]
name = "two_rings_broken_first"
copies = [[0.0, 0.0], [12.0, 0.0]]
rings = ["nring", "pring"]
remove = { li1 = [[15.105, 0.0, 15.110, 0.29]] }
exit = 1
expect = ["ring qunit.pring closed", "qunit.nring: gap in li1 at (15.105, 0.000)-(15.110, 0.290) um", "rings: 2 checked, 1 failed, 0 input errors"]
absent = ["qunit.pring:", "ring qunit.nring closed"]

[[case]]
name = "two_rings_broken_pring"
copies = [[0.0, 0.0], [12.0, 0.0]]
rings = ["nring", "pring"]
remove = { tap = [[3.105, 0.0, 3.110, 0.29]] }
exit = 1
expect = ["ring qunit.nring closed", "qunit.pring: gap in tap at (3.105, 0.000)-(3.110, 0.290) um"]
absent = ["qunit.nring:", "ring qunit.pring closed"]

# Cuts 11 to 16 of the bottom row are gone, leaving 3.63 to 5.84 um without licon.
[[case]]
name = "licon_missing_over_2um"
remove = { licon = [[3.65, 0.0, 5.80, 0.29]] }
exit = 1
expect = ["qunit.pring: gap in licon between tap and li1 at (3.630, 0.145)-(5.840, 0.145) um, 2.210 um without a cut (limit 1.000 um)"]
absent = ["gap in mcon", "gap in tap", "gap in li1"]

[[case]]
name = "mcon_missing_over_2um"
remove = { mcon = [[3.65, 0.0, 5.80, 0.29]] }
exit = 1
expect = ["qunit.pring: gap in mcon between li1 and met1 at (3.630, 0.145)-(5.840, 0.145) um, 2.210 um"]
absent = ["gap in licon"]

# Cuts 11 to 13 replaced by one cut that leaves exactly 1.000 um after cut 10.
[[case]]
name = "cut_gap_at_limit"
remove = { licon = [[3.65, 0.0, 4.80, 0.29]] }
add = { licon = [[4.63, 0.06, 4.80, 0.23]] }
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "cut_gap_one_step_over_limit"
remove = { licon = [[3.65, 0.0, 4.80, 0.29]] }
add = { licon = [[4.635, 0.06, 4.805, 0.23]] }
exit = 1
expect = ["qunit.pring: gap in licon between tap and li1 at (3.630, 0.145)-(4.635, 0.145) um, 1.005 um"]

# Corner cut and its two neighbours gone, so the stretch turns the corner.
[[case]]
name = "cut_gap_round_corner"
remove = { licon = [[9.50, 0.0, 10.15, 0.65]] }
exit = 1
expect = ["qunit.pring: gap in licon between tap and li1 at (9.410, 0.145)-(10.005, 0.740) um, 1.190 um"]

[[case]]
name = "cut_gap_round_corner_at_limit"
remove = { licon = [[9.50, 0.0, 10.15, 0.65]] }
add = { licon = [[9.92, 0.55, 10.09, 0.72]] }
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "cut_gap_round_corner_one_step_over"
remove = { licon = [[9.50, 0.0, 10.15, 0.65]] }
add = { licon = [[9.92, 0.555, 10.09, 0.725]] }
exit = 1
expect = ["qunit.pring: gap in licon between tap and li1 at (9.410, 0.145)-(10.005, 0.555) um, 1.005 um"]

[[case]]
name = "no_licon_anywhere"
omit = ["licon"]
exit = 1
expect = ["qunit.pring: gap in licon between tap and li1", "31.280 um without a cut"]

[[case]]
name = "fine_dbu_closed"
dbu = 0.0005
exit = 0
expect = ["ring qunit.pring closed"]

[[case]]
name = "fine_dbu_grid_gap"
dbu = 0.0005
remove = { tap = [[3.105, 0.0, 3.1055, 0.29]] }
exit = 1
expect = ["qunit.pring: gap in tap at (3.1050, 0.0000)-(3.1055, 0.2900) um"]

[[case]]
name = "listed_layer_without_shapes"
omit = ["met1", "mcon"]
exit = 2
expect = ["no shapes on met1", "rings: 0 checked, 0 failed, 1 input error"]

[[case]]
name = "layers_without_a_cut_between"
layers = ["tap", "met1"]
exit = 2
expect = ["no cut layer joins tap and met1"]

[[case]]
name = "cell_not_in_gds"
cell = "qunit_other"
exit = 2
expect = ["no cell qunit_other", "rings: 0 checked, 0 failed, 1 input error"]

[[case]]
name = "empty_ring_list"
rings = []
exit = 2
expect = ["the ring list is empty", "rings: 0 checked, 0 failed, 1 input error"]
