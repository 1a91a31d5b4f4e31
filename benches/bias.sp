Bias cell feeding both integrators' bias inputs
.param vdd=3.3 mode=0
.param ramp=1u
.csparam mode_s={mode}

* supply and bias rise from 0 V over 1 us, so the operating point is the unpowered one
vavdd avdd 0 pwl(0 0 {ramp} {vdd})
ibias avdd ibias pwl(0 0 {ramp} 10u)
rbias avdd ibias 10meg
vmode mode_s 0 pwl(0 0 {ramp} {mode*vdd})
rmode mode_s mode_pin 200

* references, common mode and bridge through their source impedances
vrefp refp_s 0 pwl(0 0 {ramp} 2.0)
rrefp refp_s vrefp 100
vrefn refn_s 0 pwl(0 0 {ramp} 1.0)
rrefn refn_s vrefn 100
vcm cm_s 0 pwl(0 0 {ramp} 1.5)
rcm cm_s vcm 100
vinp inp_s 0 pwl(0 0 {ramp} 1.5)
rinp inp_s inp 2.5k
vinn inn_s 0 pwl(0 0 {ramp} 1.5)
rinn inn_s inn 2.5k

* Hold both integrators in reset and in p1, chopper state A, D low, every line through 200 Ohm.
* Only the diode-connected devices of each local bias stack carry the legs' current, so the phase sets no current.
vhigh high 0 pwl(0 0 {ramp} {vdd})
rp1 high p1 200
rp1d high p1d 200
rp2b high p2b 200
rp2db high p2db 200
rcha high cha 200
rchbb high chbb 200
rrst high rst 200
rdb high db 200
rp1b p1b 0 200
rp1db p1db 0 200
rp2 p2 0 200
rp2d p2d 0 200
rchab chab 0 200
rchb chb 0 200
rrstb rstb 0 200
rd d 0 200

xdut avdd 0 ibias mode_pin ib1a ib1b ib2a ib2b bias
xint1 avdd 0 vcm inp inn vrefp vrefn ib1a ib1b p1 p1b p1d p1db p2 p2b p2d p2db cha chab chb chbb rst rstb d db v1p v1n integrator1
xint2 avdd 0 vcm v1p v1n vrefp vrefn ib2a ib2b p1 p1b p1d p1db p2 p2b p2d p2db rst rstb d db v2p v2n integrator2

.control
set num_threads=1
save all
save @n.xdut.xmc1.nsg13_hv_nmos[ids] @n.xdut.xmc1.nsg13_hv_nmos[vds] @n.xdut.xmc1.nsg13_hv_nmos[vdss]
save @n.xdut.xmc2.nsg13_hv_nmos[ids] @n.xdut.xmc2.nsg13_hv_nmos[vds] @n.xdut.xmc2.nsg13_hv_nmos[vdss]
save @n.xdut.xmc3.nsg13_hv_nmos[ids] @n.xdut.xmc3.nsg13_hv_nmos[vds] @n.xdut.xmc3.nsg13_hv_nmos[vdss]
save @n.xdut.xmc4.nsg13_hv_nmos[ids] @n.xdut.xmc4.nsg13_hv_nmos[vds] @n.xdut.xmc4.nsg13_hv_nmos[vdss]
save @n.xdut.xmo1.nsg13_hv_nmos[ids] @n.xdut.xmo1.nsg13_hv_nmos[vds] @n.xdut.xmo1.nsg13_hv_nmos[vdss]
save @n.xdut.xmo2.nsg13_hv_nmos[ids] @n.xdut.xmo2.nsg13_hv_nmos[vds] @n.xdut.xmo2.nsg13_hv_nmos[vdss]
save @n.xdut.xmo3.nsg13_hv_nmos[ids] @n.xdut.xmo3.nsg13_hv_nmos[vds] @n.xdut.xmo3.nsg13_hv_nmos[vdss]
save @n.xdut.xmo4.nsg13_hv_nmos[ids] @n.xdut.xmo4.nsg13_hv_nmos[vds] @n.xdut.xmo4.nsg13_hv_nmos[vdss]
save @n.xdut.xmm1.nsg13_hv_nmos[ids] @n.xdut.xmm1.nsg13_hv_nmos[vds] @n.xdut.xmm1.nsg13_hv_nmos[vdss]
save @n.xdut.xmm2.nsg13_hv_nmos[ids] @n.xdut.xmm2.nsg13_hv_nmos[vds] @n.xdut.xmm2.nsg13_hv_nmos[vdss]
save @n.xdut.xmm3.nsg13_hv_nmos[ids] @n.xdut.xmm3.nsg13_hv_nmos[vds] @n.xdut.xmm3.nsg13_hv_nmos[vdss]
save @n.xdut.xmm4.nsg13_hv_nmos[ids] @n.xdut.xmm4.nsg13_hv_nmos[vds] @n.xdut.xmm4.nsg13_hv_nmos[vdss]
tran 10n 10u

* read each leg at its cascode over the last microsecond, and its drift from 7 to 8 us
let drift_na = 0
meas tran leg1a_a avg @n.xdut.xmc1.nsg13_hv_nmos[ids] from=9u to=10u
meas tran early1a_a avg @n.xdut.xmc1.nsg13_hv_nmos[ids] from=7u to=8u
let leg1a_ua = 1e6 * leg1a_a
if 1e9 * abs(leg1a_a - early1a_a) > drift_na
  let drift_na = 1e9 * abs(leg1a_a - early1a_a)
end
meas tran leg1b_a avg @n.xdut.xmc2.nsg13_hv_nmos[ids] from=9u to=10u
meas tran early1b_a avg @n.xdut.xmc2.nsg13_hv_nmos[ids] from=7u to=8u
let leg1b_ua = 1e6 * leg1b_a
if 1e9 * abs(leg1b_a - early1b_a) > drift_na
  let drift_na = 1e9 * abs(leg1b_a - early1b_a)
end
meas tran leg2a_a avg @n.xdut.xmc3.nsg13_hv_nmos[ids] from=9u to=10u
meas tran early2a_a avg @n.xdut.xmc3.nsg13_hv_nmos[ids] from=7u to=8u
let leg2a_ua = 1e6 * leg2a_a
if 1e9 * abs(leg2a_a - early2a_a) > drift_na
  let drift_na = 1e9 * abs(leg2a_a - early2a_a)
end
meas tran leg2b_a avg @n.xdut.xmc4.nsg13_hv_nmos[ids] from=9u to=10u
meas tran early2b_a avg @n.xdut.xmc4.nsg13_hv_nmos[ids] from=7u to=8u
let leg2b_ua = 1e6 * leg2b_a
if 1e9 * abs(leg2b_a - early2b_a) > drift_na
  let drift_na = 1e9 * abs(leg2b_a - early2b_a)
end
print leg1a_ua leg1b_ua leg2a_ua leg2b_ua drift_na

* take the saturation margin at the end over the devices that carry a leg's current,
* the second mirror only in mode 1, where its switch is on
let margin = 10
let headroom = @n.xdut.xmc1.nsg13_hv_nmos[vds] - @n.xdut.xmc1.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmc2.nsg13_hv_nmos[vds] - @n.xdut.xmc2.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmc3.nsg13_hv_nmos[vds] - @n.xdut.xmc3.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmc4.nsg13_hv_nmos[vds] - @n.xdut.xmc4.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmo1.nsg13_hv_nmos[vds] - @n.xdut.xmo1.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmo2.nsg13_hv_nmos[vds] - @n.xdut.xmo2.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmo3.nsg13_hv_nmos[vds] - @n.xdut.xmo3.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
let headroom = @n.xdut.xmo4.nsg13_hv_nmos[vds] - @n.xdut.xmo4.nsg13_hv_nmos[vdss]
if headroom[length(headroom) - 1] < margin
  let margin = headroom[length(headroom) - 1]
end
if mode_s > 0.5
  let headroom = @n.xdut.xmm1.nsg13_hv_nmos[vds] - @n.xdut.xmm1.nsg13_hv_nmos[vdss]
  if headroom[length(headroom) - 1] < margin
    let margin = headroom[length(headroom) - 1]
  end
  let headroom = @n.xdut.xmm2.nsg13_hv_nmos[vds] - @n.xdut.xmm2.nsg13_hv_nmos[vdss]
  if headroom[length(headroom) - 1] < margin
    let margin = headroom[length(headroom) - 1]
  end
  let headroom = @n.xdut.xmm3.nsg13_hv_nmos[vds] - @n.xdut.xmm3.nsg13_hv_nmos[vdss]
  if headroom[length(headroom) - 1] < margin
    let margin = headroom[length(headroom) - 1]
  end
  let headroom = @n.xdut.xmm4.nsg13_hv_nmos[vds] - @n.xdut.xmm4.nsg13_hv_nmos[vdss]
  if headroom[length(headroom) - 1] < margin
    let margin = headroom[length(headroom) - 1]
  end
end
let saturation_mv = 1e3 * margin
print saturation_mv
.endc

.include ../build/stress/bias.ctl
.end
