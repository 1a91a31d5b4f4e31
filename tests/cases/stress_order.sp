Stress probe order case
.lib cornerMOShv.lib mos_tt
.param first=1.0 second=2.0
vfirst g1 0 {first}
vsecond g2 0 {second}
vdrain d 0 0.5
xm1 d g1 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xm2 d g2 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.control
set num_threads=1
op
.endc
.end
