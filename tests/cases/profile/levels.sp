* levels of a profiled run
.subckt modulator vdd vss
xa in a vdd vss ota
xb a b vdd vss ota
xs vdd vss string
cw a vss 10f
xq b q vss vss
+ sg13_lv_nmos w=1u l=0.13u
.ends modulator
