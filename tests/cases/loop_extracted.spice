* loop_case, extracted by Magic
.subckt loop_case AVDD AVSS VCM CHA IBA OUTP OUTN
X0 vgp OUTP cap_cmim l=12.9u w=12.9u
X1 cmfb OUTN cap_cmim l=12.9u w=12.9u
X2 tail gp folda tail sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X3 folda gp tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X4 tail gn foldb tail sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X5 AVSS AVSS cap_cmim l=12.9u w=12.9u
X6 folda cmfb AVSS AVSS sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X7 AVSS cmfb foldb AVSS sg13_hv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X8 vgn OUTN cap_cmim l=12.9u w=12.9u
X9 gp CHA vgp AVSS sg13_hv_nmos ad=0.27p pd=2.28u as=0.27p ps=2.28u w=0.8u l=0.45u pre_layout=0
X10 cmfb OUTP cap_cmim l=12.9u w=12.9u
X11 cr_pos_ctrl cr_pos_out cap_cmim l=12.9u w=12.9u
X12 vgp OUTP cap_cmim l=12.9u w=12.9u
X13 AVDD IBA tail AVDD sg13_hv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1u pre_layout=0
Cw0 AVSS OUTP 8.5e-14
Cw1 vgn vgp 3.4e-14
Cw2 cmfb OUTN 2.1e-15
.ends loop_case
