Integrator one offset, drift over 128 cycles with the input shorted and the reference held off
* This bench alone loosens the step control further than the configuration's options: its 36 runs hold most
* of the sign-off's time, and at tt reltol 5e-4 with trtol 14 moved its offsets by -2.2 to +1.0 uV against
* reltol 1e-4 with trtol 7 at 0.45 of the time (see the design notes, Simulator options compared).
* trtol 28 took 0.67 of the time of trtol 14 but stopped 20 of 72 runs of make drift with "timestep too small",
* 17 of them at -40 C, so the bench keeps trtol 14.
.option reltol=5e-4 trtol=14
.param vdd=3.3 mode=0 chop=1
.param per={1/(1.024e6*(1+mode))}
.param ramp=1u
.csparam per_s={per}
.csparam ramp_s={ramp}

* supply and bias rise from 0 V over 1 us, so the operating point is the unpowered one;
* the clock starts once they are up, and every later event counts from its start
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
* the bias current rises over the second half of the ramp, as a reference on the same supply would,
* so the current source never lifts IBIAS above AVDD
ibias avdd ibias pwl(0 0 {ramp/2} 0 {ramp} 10u)
rbias avdd ibias 10meg
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200

* references and common mode through 100 Ohm, both references at VCM
vrefp refp_s 0 pwl(0 0 {ramp} 1.5)
rrefp refp_s vrefp 100
vrefn refn_s 0 pwl(0 0 {ramp} 1.5)
rrefn refn_s vrefn 100
vcm cm_s 0 pwl(0 0 {ramp} 1.5)
rcm cm_s vcm 100

* input shorted to VCM through 2.5 kOhm a side, reference held off at VCM.
* D follows + - - + after p1 starts, so the DAC switches' charge cancels over 128 cycles and is not locked to the chopper.
vinp inp_s 0 pwl(0 0 {ramp} 1.5)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} 1.5)
rinn inn_s inn 2.5k
vd d_s 0 pulse(0 {vdd} {ramp+3*per+15n} 2n 2n {2*per-2n} {4*per})
rd d_s d 200
vdb db_s 0 pulse({vdd} 0 {ramp+3*per+15n} 2n 2n {2*per-2n} {4*per})
rdb db_s db 200

* clock, chopper enable (held low with chop=0, as `make drift` does once) and reset through 200 Ohm
vclk clk_s 0 pulse(0 {vdd} {ramp+10n} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vchop chop_s 0 pwl(0 0 {ramp} {chop*vdd})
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

* The stress on these devices is printed by int1_step, which runs the same circuit; this bench saves only its figures' vectors.
.control
set num_threads=1
let stop = ramp_s + 138 * per_s
save v(v1p) v(v1n) v(p1) v(rsts)
tran 10n $&stop
rusage all
set wr_singlescale
set wr_vecnames
wrdata int1_offset.txt v(v1p) v(v1n) v(p1) v(rsts)
.endc
.end
