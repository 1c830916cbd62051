.subckt pair_cell out in src vdd vss
X0 out in src vdd sg13_lv_pmos w=5u l=0.13u
