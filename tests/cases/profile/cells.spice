* cells of a profiled run: two leaf cells, one with a merged device
.subckt ota inp out vdd vss
X0 out inp vss vss sg13_lv_nmos w=10u l=1u M=26 pre_layout=0
X1 out out vdd vdd sg13_lv_pmos w=10u l=1u
C0 out 0 1f
.ends ota
.subckt string top vss
xr1 top mid vss rppd w=1u l=10u b=0
xr2 mid vss vss rppd w=1u l=10u b=0
.ends string
