* pair.sp: schematic of a two-device cell for the extraction tests
.subckt pair in out vdd vss
xn out in vss vss sg13_lv_nmos w=20u l=1u ng=2
xp out in vdd vdd sg13_lv_pmos w=10u l=1u ng=1
.ends pair
