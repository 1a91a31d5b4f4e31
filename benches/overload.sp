Modulator overload, 128 bits at 0.9 FS of either sign after reset, then 73 cycles at 0 V
.include ../netlist/modulator.spice
.param vdd=3.3 vddl=1.2 mode=0 level=0.9
.param per={1/(1.024e6*(1+mode))}
.param ramp=1u
.param t_end={ramp+136.75*per}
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

* bridge through 2.5 kOhm a side at the overload level, stepped to 0 V during p2 after 128 counted bits
vinp inp_s 0 pwl(0 0 {ramp} {1.5+level/2} {t_end} {1.5+level/2} {t_end+10n} 1.5)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} {1.5-level/2} {t_end} {1.5-level/2} {t_end+10n} 1.5)
rinn inn_s inn 2.5k

* bias current hung from AVDD
* the bias current rises over the second half of the ramp, as a reference on the same supply would,
* so the current source never lifts IBIAS above AVDD
ibias avdd ibias pwl(0 0 {ramp/2} 0 {ramp} 10u)
rbias avdd ibias 10meg

* control pins through 200 Ohm with 2 ns edges, reset for 8 cycles before the record
vclk clk_s 0 pulse(0 {vdd} {ramp+10n} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {ramp+8.25*per} {vdd} {ramp+8.25*per+2n} 0)
rrst rst_s rst 200

xdut avdd 0 vddl inp inn vrefp vrefn vcm ibias clk mode_pin rst chop dout dclk modulator

* next stage: one standard-cell input and 20 fF on each output
xloaddout doutb dout vddl 0 sg13g2_inv_1
xloaddclk dclkb dclk vddl 0 sg13g2_inv_1
cloaddout dout 0 20f
cloaddclk dclk 0 20f

.control
set num_threads=1
let stop = ramp_s + 210 * per_s
let end_s = ramp_s + 136.75 * per_s
save v(dout) v(dclk) v(xdut.rsts) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 10n $&stop
rusage all
set wr_singlescale
set wr_vecnames
let period = 0 * time + per_s
let vddl = 0 * time + vddl_s
let overload_end = 0 * time + end_s
wrdata overload.txt v(dout) v(dclk) v(xdut.rsts) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) period vddl overload_end

* rerun reset and the first cycles with every node saved for the stress probes,
* because the whole record with every node takes about 5 GB
save all
let stress_stop = ramp_s + 16 * per_s
tran 10n $&stress_stop
.endc

.include ../build/stress/overload.ctl
.end
