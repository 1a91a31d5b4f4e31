Modulator overload, 128 bits at +0.9 V and at -0.9 V (0.9 FS) after reset
.include ../netlist/modulator.spice
.param vdd=3.3 vddl=1.2 mode=0
.param per={1/(1.024e6*(1+mode))}
.param ramp=1u
.param t_flip={ramp+139.75*per}
.csparam per_s={per}
.csparam ramp_s={ramp}
.csparam vddl_s={vddl}

* supplies, references and bias rise from 0 V over 1 us, so the operating point is the unpowered one;
* the clock starts once they are up, and every later event counts from its start
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})

* references and common mode through 100 Ohm
vrefp refp_s 0 pwl(0 0 {ramp} 2.0)
rrefp refp_s vrefp 100
vrefn refn_s 0 pwl(0 0 {ramp} 1.0)
rrefn refn_s vrefn 100
vcm cm_s 0 pwl(0 0 {ramp} 1.5)
rcm cm_s vcm 100

* bridge through 2.5 kOhm a side, +0.9 V until the second reset, then -0.9 V
vinp inp_s 0 pwl(0 0 {ramp} 1.95 {t_flip} 1.95 {t_flip+10n} 1.05)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} 1.05 {t_flip} 1.05 {t_flip+10n} 1.95)
rinn inn_s inn 2.5k

* bias current hung from AVDD
* the bias current rises over the second half of the ramp, as a reference on the same supply would,
* so the current source never lifts IBIAS above AVDD
ibias avdd ibias pwl(0 0 {ramp/2} 0 {ramp} 10u)
rbias avdd ibias 10meg

* control pins through 200 Ohm with 2 ns edges, reset for 8 cycles before each record
vclk clk_s 0 pulse(0 {vdd} {ramp+10n} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {ramp+8.25*per} {vdd} {ramp+8.25*per+2n} 0 {ramp+139.25*per} 0 {ramp+139.25*per+2n} {vdd} {ramp+147.25*per} {vdd} {ramp+147.25*per+2n} 0)
rrst rst_s rst 200

xdut avdd 0 vddl inp inn vrefp vrefn vcm ibias clk mode_pin rst chop dout dclk modulator

* next stage: one standard-cell input and 20 fF on each output
xloaddout doutb dout vddl 0 sg13g2_inv_1
xloaddclk dclkb dclk vddl 0 sg13g2_inv_1
cloaddout dout 0 20f
cloaddclk dclk 0 20f

.control
set num_threads=1
let stop = ramp_s + 280 * per_s
save v(dout) v(dclk) v(xdut.rsts) v(xdut.v2p) v(xdut.v2n)
tran 10n $&stop
rusage all
set wr_singlescale
set wr_vecnames
let period = 0 * time + per_s
let vddl = 0 * time + vddl_s
wrdata overload.txt v(dout) v(dclk) v(xdut.rsts) v(xdut.v2p) v(xdut.v2n) period vddl

* rerun reset and the first cycles with every node saved for the stress probes,
* because the whole record with every node takes about 5 GB
save all
let stress_stop = ramp_s + 16 * per_s
tran 10n $&stress_stop
.endc

.include ../build/stress/overload.ctl
.end
