* a drawn device of two fingers with drain and source swapped, used twice
.subckt two_fingers G D S B sub
X0 D G S B sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=5u l=0.13u
X1 S G D B sg13_lv_pmos ad=4p pd=10u as=2p ps=6u w=5u l=0.13u
C0 G D 0.5f
.ends

.subckt pair_cell out in src vdd vss
Xa in out src vdd vss two_fingers
Xb in out src vdd vss two_fingers
C1 out vss 1.25f
C2 vss out 0.75f
Xr out vss vss rsil l=10u w=2u
.ends
