* small_cell, extracted by Magic
.subckt small_cell gp gn pp vss
X0 pp gp vss vss sg13_lv_nmos w=1u l=0.4u
Cw0 gp vss 10f
Cw1 gp gn 2.5f
Cw2 pp gp 1e-15
Cw3 inner pp 4f
+ $ a continuation that carries only a comment
.ends small_cell
