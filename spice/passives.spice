* resistor unit and its strings
.subckt poly_10k a b vss
xr a b vss sky130_fd_pr__res_high_po_0p69 l=20.12 $ 10 kohm unit, 0.69 um wide for matching
.ends poly_10k

.subckt poly_100k a b vss
x1 a n1 vss poly_10k
x2 n1 n2 vss poly_10k
x3 n2 n3 vss poly_10k
x4 n3 n4 vss poly_10k
x5 n4 n5 vss poly_10k
x6 n5 n6 vss poly_10k
x7 n6 n7 vss poly_10k
x8 n7 n8 vss poly_10k
x9 n8 n9 vss poly_10k
x10 n9 b vss poly_10k
.ends poly_100k

.subckt poly_200k a b vss
x1 a mid vss poly_100k
x2 mid b vss poly_100k
.ends poly_200k

.subckt poly_230k a b vss
x1 a n1 vss poly_100k
x2 n1 n2 vss poly_100k
x3 n2 n3 vss poly_10k
x4 n3 n4 vss poly_10k
x5 n4 b vss poly_10k
.ends poly_230k

* capacitor unit and its groups
.subckt mim_1p6 top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 1.6 pf unit
.ends mim_1p6

.subckt mim_8p top bottom
x1 top bottom mim_1p6
x2 top bottom mim_1p6
x3 top bottom mim_1p6
x4 top bottom mim_1p6
x5 top bottom mim_1p6
.ends mim_8p
