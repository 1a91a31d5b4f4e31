Stress probe case with an off device and a node past the supply
.lib cornerMOShv.lib mos_tt
vavdd avdd 0 3.3
vgate g 0 0
vfloat high 0 3.9
vdrain d 0 1.0
vgate2 g2 0 2.0
xm1 high g 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm2 d g2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.control
set num_threads=1
op
.endc
.end
