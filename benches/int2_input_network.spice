* Integrator two's sampling network as a load

.subckt int2_input_network avdd avss vcm inp inn p1 p1b p1d p1db p2 p2b p2d p2db
* bottom plates to v1 in p1d, to VCM in p2d
xsip inp p1d bp avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsipp inp p1db bp avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsin inn p1d bn avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsinp inn p1db bn avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsbp vcm p2d bp avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsbpp vcm p2db bp avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsbn vcm p2d bn avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsbnp vcm p2db bn avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
* 0.5 pF a side, top plates held at VCM in both phases
xcsp1 bp tp cap_cmim w=12.9e-6 l=12.9e-6 m=1
xcsp2 bp tp cap_cmim w=12.9e-6 l=12.9e-6 m=1
xcsn1 bn tn cap_cmim w=12.9e-6 l=12.9e-6 m=1
xcsn2 bn tn cap_cmim w=12.9e-6 l=12.9e-6 m=1
xstp vcm p1 tp avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xstpp vcm p1b tp avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xstn vcm p1 tn avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xstnp vcm p1b tn avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsgp vcm p2 tp avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsgpp vcm p2b tp avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
xsgn vcm p2 tn avss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsgnp vcm p2b tn avdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
.ends int2_input_network
