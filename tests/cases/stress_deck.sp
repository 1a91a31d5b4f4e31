Stress probe case
.subckt pair a b c vdd vss
xm1 b a vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm2 b a vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xinner c b vss level
xcap b vss cap_cmim w=12.9e-6 l=12.9e-6 m=1
.ends pair
.subckt level x y z
xm3 y x z z sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends level
v1 in 0 1
x1 in out mid top 0 pair
xload y2 out top 0 sg13g2_inv_1
.end
