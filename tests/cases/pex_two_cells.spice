* two drawn fingers of a pmos and a capacitor split in two
.subckt finger G D S B sub
X0 D G S B sg13_lv_pmos ad=2p pd=6u as=4p ps=10u w=5u l=0.13u
C0 G D 0.5f
.ends

.subckt pair_cell out in src vdd vss
Xa in out src vdd vss finger
Xb in src out vdd vss finger
C1 out vss 1.25f
C2 vss out 0.75f
Xr out vss vss rsil l=10u w=2u
.ends
