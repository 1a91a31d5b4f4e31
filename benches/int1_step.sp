Integrator one, 0.5 V output steps in both chopper states after reset
.param vdd=3.3 mode=0
.param per={1/(1.024e6*(1+mode))}
.param ramp=200n
.param first={ramp+4.5*per}
.csparam per_s={per}
.csparam first_s={first}

* supply and bias rise from 0 V over 200 ns, so the operating point is the unpowered one;
* the clock starts once they are up, and every later event counts from its start
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
* the bias current rises over the second half of the ramp, as a reference on the same supply would,
* so the current source never lifts IBIAS above AVDD
ibias avdd ibias pwl(0 0 {ramp/2} 0 {ramp} 10u)
rbias avdd ibias 10meg
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200

* references and common mode through 100 Ohm
vrefp refp_s 0 pwl(0 0 {ramp} 2.0)
rrefp refp_s vrefp 100
vrefn refn_s 0 pwl(0 0 {ramp} 1.0)
rrefn refn_s vrefn 100
vcm cm_s 0 pwl(0 0 {ramp} 1.5)
rcm cm_s vcm 100

* +FS with D low for the first integration phase after reset (chopper state A, v1 up by 0.5 V),
* then -FS sampled in the next p1 with D high for the second (state B, v1 down by 0.5 V).
* The input moves early in that p1, never in an integration phase, where its wiring would couple into the virtual grounds.
* Reset ends at the start of p2 on the falling clock edge after RST falls, so the first phase starts 4.5 periods after the clock.
vinp inp_s 0 pwl(0 0 {ramp} 2.0 {first+0.65*per} 2.0 {first+0.65*per+10n} 1.0)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} 1.0 {first+0.65*per} 1.0 {first+0.65*per+10n} 2.0)
rinn inn_s inn 2.5k
vd d_s 0 pwl(0 0 {first+0.75*per} 0 {first+0.75*per+2n} {vdd})
rd d_s d 200
vdb db_s 0 pwl(0 0 {ramp} {vdd} {first+0.75*per} {vdd} {first+0.75*per+2n} 0)
rdb db_s db 200

* clock, chopper enable and reset through 200 Ohm
vclk clk_s 0 pulse(0 {vdd} {ramp+10n} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {ramp+4.25*per} {vdd} {ramp+4.25*per+2n} 0)
rrst rst_s rst 200

* integrator one loaded by integrator two; D comes from the source above, the block benches' one exception
xbias avdd 0 ibias mode_pin ib1a ib1b ib2a ib2b bias
xphase avdd 0 clk rst chop p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb phase_generator
xdut avdd 0 vcm inp inn vrefp vrefn ib1a ib1b p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb d db v1p v1n integrator1
xload avdd 0 vcm v1p v1n vrefp vrefn ib2a ib2b p1 p1b p1d p1db p2 p2b p2d p2db rsts rstsb d db v2p v2n integrator2

* estimated wire on phase lines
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
let stop = first_s + 1.75 * per_s
tran 1n $&stop
rusage all
set wr_singlescale
set wr_vecnames
let period = 0 * time + per_s
wrdata int1_step.txt v(v1p) v(v1n) v(inp) v(inn) v(vrefp) v(vrefn) v(d) v(avdd) v(rsts) v(p2) v(p2b) v(p2d) v(p2db) v(xdut.pos_refp_b) v(xdut.pos_refn) v(xdut.neg_refp_b) v(xdut.neg_refn) v(cha) v(chab) v(chb) v(chbb) period
.endc

.include ../build/stress/int1_step.ctl
.end
