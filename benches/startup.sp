Modulator start-up from 0 V with reset held
.include ../netlist/modulator.spice
.param vdd=3.3 vddl=1.2 mode=0
.param per={1/(1.024e6*(1+mode))}
.param ramp=10u
.csparam ramp_s={ramp}
.csparam per_s={per}

* supplies, references and bias ramp together over 10 us
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})
vrefp refp_s 0 pwl(0 0 {ramp} 2.0)
rrefp refp_s vrefp 100
vrefn refn_s 0 pwl(0 0 {ramp} 1.0)
rrefn refn_s vrefn 100
vcm cm_s 0 pwl(0 0 {ramp} 1.5)
rcm cm_s vcm 100
* the bias current rises over the second half of the ramp, as a reference on the same supply would,
* so the current source never lifts IBIAS above AVDD
ibias avdd ibias pwl(0 0 {ramp/2} 0 {ramp} 10u)
rbias avdd ibias 10meg

* bridge at zero input through 2.5 kOhm a side
vinp inp_s 0 pwl(0 0 {ramp} 1.5)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} 1.5)
rinn inn_s inn 2.5k

* clock from the end of the ramp, reset held high, control pins through 200 Ohm
vclk clk_s 0 pulse(0 {vdd} {ramp} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd})
rrst rst_s rst 200

xdut avdd 0 vddl inp inn vrefp vrefn vcm ibias clk mode_pin rst chop dout dclk modulator

* next stage: one standard-cell input and 20 fF on each output
xloaddout doutb dout vddl 0 sg13g2_inv_1
xloaddclk dclkb dclk vddl 0 sg13g2_inv_1
cloaddout dout 0 20f
cloaddclk dclk 0 20f

.control
set num_threads=1
let stop = ramp_s + 40 * per_s
save all @n.xdut.xbias.xmc1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmc2.nsg13_hv_nmos[ids] @n.xdut.xbias.xmc3.nsg13_hv_nmos[ids] @n.xdut.xbias.xmc4.nsg13_hv_nmos[ids]
tran 10n $&stop
rusage all
set wr_singlescale
set wr_vecnames
let leg1a = @n.xdut.xbias.xmc1.nsg13_hv_nmos[ids]
let leg1b = @n.xdut.xbias.xmc2.nsg13_hv_nmos[ids]
let leg2a = @n.xdut.xbias.xmc3.nsg13_hv_nmos[ids]
let leg2b = @n.xdut.xbias.xmc4.nsg13_hv_nmos[ids]
wrdata startup.txt v(clk) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) leg1a leg1b leg2a leg2b
.endc

.include ../build/stress/startup.ctl
.end
