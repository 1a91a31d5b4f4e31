Comparator clocked by the phase generator, decisions at 1 mV and at full swing, then a slow ramp
.param vdd=3.3 vddl=1.2 mode=0
.param per={1/(1.024e6*(1+mode))}
.param ramp=200n
* the clock starts once the supplies are up, and every later event counts from its start
.param t0={ramp+10n}
.csparam ramp_s={ramp}
.csparam per_s={per}
.csparam vddl_s={vddl}
.func clock_edge(k) {t0 + k*per}
.func level_change(k) {t0 + (k - 0.25)*per}
.csparam sign_start_s={t0 + 4.75*per}
.csparam ramp_start_s={t0 + 20.75*per}

* supplies rise from 0 V over 200 ns, so the operating point is the unpowered one
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
vvddl vddl 0 pwl(0 0 {ramp} {vddl})

* Half the differential input, in steps at the middle of p2 so each decision sees a settled level:
* +/-1 mV for eight decisions, +/-1.4 V (v2 at 0.8 and 2.2 V a side) for four, +/-1 mV for four,
* then a ramp from -25 mV to +25 mV and back, in steps of 1 mV between -5.5 and +5.5 mV.
* No decision falls on 0 V, where the bit follows what the latch keeps of its previous decision.
.subckt half_input plus minus
vhalf plus minus pwl(0 0 {ramp} 0.5m
+ {level_change(5)} 0.5m {level_change(5)+2n} -0.5m {level_change(6)} -0.5m {level_change(6)+2n} 0.5m
+ {level_change(7)} 0.5m {level_change(7)+2n} -0.5m {level_change(8)} -0.5m {level_change(8)+2n} 0.5m
+ {level_change(9)} 0.5m {level_change(9)+2n} -0.5m {level_change(10)} -0.5m {level_change(10)+2n} 0.5m
+ {level_change(11)} 0.5m {level_change(11)+2n} -0.5m {level_change(12)} -0.5m {level_change(12)+2n} 0.5m
+ {level_change(13)} 0.5m {level_change(13)+2n} -0.7 {level_change(14)} -0.7 {level_change(14)+2n} 0.7
+ {level_change(15)} 0.7 {level_change(15)+2n} -0.7 {level_change(16)} -0.7 {level_change(16)+2n} 0.7
+ {level_change(17)} 0.7 {level_change(17)+2n} -0.5m {level_change(18)} -0.5m {level_change(18)+2n} 0.5m
+ {level_change(19)} 0.5m {level_change(19)+2n} -0.5m {level_change(20)} -0.5m {level_change(20)+2n} 0.5m
+ {level_change(21)} 0.5m {level_change(21)+2n} -12.5m {clock_edge(21)} -12.5m {clock_edge(25)} -2.75m {clock_edge(36)} 2.75m
+ {clock_edge(40)} 12.5m {clock_edge(44)} 2.75m {clock_edge(55)} -2.75m {clock_edge(59)} -12.5m)
.ends half_input

vcmin cm_in 0 pwl(0 0 {ramp} 1.5)
xhalfp inp_s cm_in half_input
xhalfn cm_in inn_s half_input

* Integrator two's output as seen in p1: 12.4 kOhm (mode 0) or 7.5 kOhm (mode 1), flat to a few MHz,
* and 0.65 pF above 50 MHz, from an AC run of the cell held in p1 with its bias at tt
.param rsource={mode > 0.5 ? 7.5k : 12.4k}
rinp inp_s inp {rsource}
cinp inp 0 0.65p
rinn inn_s inn {rsource}
cinn inn 0 0.65p

* clock, chopper enable and reset through 200 Ohm
vclk clk_s 0 pulse(0 {vdd} {t0} 2n 2n {per/2-2n} {per})
rclk clk_s clk 200
vchop chop_s 0 pwl(0 0 {ramp} {vdd})
rchop chop_s chop 200
vrst rst_s 0 pwl(0 0 {ramp} {vdd} {t0+4.25*per} {vdd} {t0+4.25*per+2n} 0)
rrst rst_s rst 200

xphase avdd 0 clk rst chop p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rsts rstsb phase_generator
xdut avdd 0 vddl inp inn p1 p1b p2 p2b rsts d db dout dclk comparator

* phase and decision lines' wire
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
cwd d 0 50f
cwdb db 0 50f

* gates of both integrators' DAC logic on D and DB
.subckt dac_gates line avdd avss
xp1 avdd line avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xp2 avdd line avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xp3 avdd line avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xp4 avdd line avdd avdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xn1 avss line avss avss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xn2 avss line avss avss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xn3 avss line avss avss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xn4 avss line avss avss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.ends dac_gates
xloadd d avdd 0 dac_gates
xloaddb db avdd 0 dac_gates

* next stage: one standard-cell input and 20 fF on each output
xloaddout doutb dout vddl 0 sg13g2_inv_1
xloaddclk dclkb dclk vddl 0 sg13g2_inv_1
cloaddout dout 0 20f
cloaddclk dclk 0 20f

.control
set num_threads=1
let stop = ramp_s + 60 * per_s
tran 1n $&stop
set wr_singlescale
set wr_vecnames
let period = 0 * time + per_s
* named apart from the VDDL node, so the stress probes below still read the supply itself
let logic_level = 0 * time + vddl_s
let sign_start = 0 * time + sign_start_s
let ramp_start = 0 * time + ramp_start_s
wrdata comparator.txt v(inp_s) v(inn_s) v(inp) v(inn) v(p1) v(d) v(db) v(dout) v(dclk) v(avdd) period logic_level sign_start ramp_start
.endc

.include ../build/stress/comparator.ctl
.end
