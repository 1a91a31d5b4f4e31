Phase generator alone, with the switch gates of the whole modulator as its load
.param vdd=3.3 mode=0
.param per={1/(1.024e6*(1+mode))}
.param ramp=1u
* the clock starts once the supply is up, and every later event counts from its start
.param t0={ramp+10n}
.csparam per_s={per}
.csparam ramp_s={ramp}
.csparam vdd_s={vdd}

* supply rises from 0 V over 1 us with reset held
vavdd avdd 0 pwl(0 0 {ramp} {vdd})

* clock, chopper enable and reset through 200 Ohm with 2 ns edges.
* CHOP falls in p1 of cycle 10 and rises in p1 of cycle 14.
* The second reset rises in p2 of cycle 18 and falls in p2 of cycle 20, so its release must wait for the next falling clock edge.
vclk clk_s 0 pulse(0 {vdd} {t0} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd} {t0+10.3*per} {vdd} {t0+10.3*per+2n} 0 {t0+14.3*per} 0 {t0+14.3*per+2n} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {t0+4.25*per} {vdd} {t0+4.25*per+2n} 0 {t0+18.6*per} 0 {t0+18.6*per+2n} {vdd} {t0+20.8*per} {vdd} {t0+20.8*per+2n} 0)
rrst rst_s rst 200

xdut avdd 0 clk rst chop p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb phase_generator

* Gate load of each line, summed by device type and length over integrator one, integrator two and the comparator.
* Sources and drains sit on an ideal 1.5 V, where the switches' channels are, so no bench node moves with the edges.
vquiet quiet 0 pwl(0 0 {ramp} 1.5)
xload avdd 0 quiet p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb switch_gates

.subckt switch_gates avdd avss quiet p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb
xp1a quiet p1 quiet avss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xp1b quiet p1 quiet avss sg13_hv_nmos w=14.8u l=0.6u ng=1 m=1
xp1c quiet p1 quiet avdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xp1ba quiet p1b quiet avdd sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1
xp1bb quiet p1b quiet avdd sg13_hv_pmos w=24u l=0.5u ng=1 m=1
xp1bc quiet p1b quiet avss sg13_hv_nmos w=2.8u l=0.6u ng=1 m=1
xp1da quiet p1d quiet avss sg13_hv_nmos w=12u l=0.45u ng=1 m=1
xp1db quiet p1d quiet avss sg13_hv_nmos w=24u l=0.6u ng=1 m=1
xp1dba quiet p1db quiet avdd sg13_hv_pmos w=24u l=0.4u ng=1 m=1
xp1dbb quiet p1db quiet avdd sg13_hv_pmos w=72u l=0.5u ng=1 m=1
xp2a quiet p2 quiet avss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xp2b quiet p2 quiet avss sg13_hv_nmos w=11.8u l=0.6u ng=1 m=1
xp2ba quiet p2b quiet avdd sg13_hv_pmos w=1.6u l=0.4u ng=1 m=1
xp2bb quiet p2b quiet avdd sg13_hv_pmos w=24u l=0.5u ng=1 m=1
xp2bc quiet p2b quiet avss sg13_hv_nmos w=2.4u l=0.6u ng=1 m=1
xp2da quiet p2d quiet avss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xp2db quiet p2d quiet avss sg13_hv_nmos w=20u l=0.6u ng=1 m=1
xp2dc quiet p2d quiet avdd sg13_hv_pmos w=8u l=0.5u ng=1 m=1
xp2dba quiet p2db quiet avss sg13_hv_nmos w=4u l=0.6u ng=1 m=1
xp2dbb quiet p2db quiet avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xp2dbc quiet p2db quiet avdd sg13_hv_pmos w=56u l=0.5u ng=1 m=1
xcha quiet cha quiet avss sg13_hv_nmos w=7.6u l=0.45u ng=1 m=1
xchab quiet chab quiet avdd sg13_hv_pmos w=13.6u l=0.4u ng=1 m=1
xchb quiet chb quiet avss sg13_hv_nmos w=7.6u l=0.45u ng=1 m=1
xchbb quiet chbb quiet avdd sg13_hv_pmos w=13.6u l=0.4u ng=1 m=1
xrsa quiet rsts quiet avss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xrsb quiet rsts quiet avss sg13_hv_nmos w=8u l=0.6u ng=1 m=1
xrsba quiet rstsb quiet avdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
xrsbb quiet rstsb quiet avdd sg13_hv_pmos w=24u l=0.5u ng=1 m=1
.ends switch_gates

* estimated wire on every line
cwp1 p1 0 50f
cwp1b p1b 0 50f
cwp1d p1d 0 50f
cwp1db p1db 0 50f
cwp2 p2 0 50f
cwp2b p2b 0 50f
cwp2d p2d 0 50f
cwp2db p2db 0 50f
cwcha cha 0 50f
cwchab chab 0 50f
cwchb chb 0 50f
cwchbb chbb 0 50f
cwrsts rsts 0 50f
cwrstsb rstsb 0 50f

.control
set num_threads=1
let stop = ramp_s + 28 * per_s
tran 10n $&stop
set wr_singlescale
set wr_vecnames
let supply = 0 * time + vdd_s
wrdata phase_generator.txt v(clk) v(rst) v(chop) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(cha) v(chab) v(chb) v(chbb) v(rsts) v(rstsb) supply
.endc

.include ../build/stress/phase_generator.ctl
.end
