from rc1 import N, P, network

# matching
# R3 and R4 of both sides are 10 kOhm res_high_po_0p69 stripes in one array, cut into pairs of
# stripes laid out in five blocks [3p 4p 3n 4n 4n 3n 4p 3p]. Each block is symmetric about its own
# centre, so all four strings share one centroid, which matches R4 with R3 and the p side with the
# n side. The three units that R4 has over R3 on each side sit at the array's centre as
# [4p | 4n 4n | 4p 4p | 4n], which leaves either R4 27 nm off the common centroid. One dummy stripe
# closes each end.
# C2 is twenty 1.6 pF units in five columns of four, P N N N P with one P unit in the second column
# and its image in the fourth, so the pattern is symmetric about the array's centre and both sides
# share that centroid in both directions. Each of the two P units links to the P column beside it.
# Narrow dummy strips of capm edge the array at the unit gap.
BLOCK = ["r3p", "r4p", "r3n", "r4n", "r4n", "r3n", "r4p", "r3p"]
EXTRA = [("r4p", 1), ("r4n", 2), ("r4p", 2), ("r4n", 1)]
PAIRS = [(string, 2) for string in BLOCK]
ENDS = {"r3p": ("inp", "sump"), "r4p": ("refp", "sump"), "r3n": ("inn", "sumn"), "r4n": ("refn", "sumn")}
COLUMNS = [[P] * 4, [N, P, N, N], [N] * 4, [N, N, P, N], [P] * 4]

order = PAIRS * 2 + PAIRS[:4] + EXTRA + PAIRS[4:] + PAIRS * 2
network("rc2", order, ENDS, COLUMNS).write("doc/rc2_layout.png", (1000, 1000))
