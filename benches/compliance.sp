* compliance: output current against output voltage, held and commutating, with the HBT VCE range

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}
V4 OUT4 0 {vout}

* the staircase, from the top down because an operating point at 1.0 V is hard to find at slow_cold: each level
* held for hold periods, the last two of them averaged
.param overlap=0.3n
.param period={1/fchop} edge=100p hold=3 ramp=1n
.param step={hold * period}
V3 OUT3 0 DC {vout} PWL(0 2.5 {step} 2.5 {step + ramp} 2.4 {2 * step} 2.4 {2 * step + ramp} 2.3
+ {3 * step} 2.3 {3 * step + ramp} 2.2 {4 * step} 2.2 {4 * step + ramp} 1.75 {5 * step} 1.75 {5 * step + ramp} 1.3
+ {6 * step} 1.3 {6 * step + ramp} 1.2 {7 * step} 1.2 {7 * step + ramp} 1.1 {8 * step} 1.1 {8 * step + ramp} 1.0)
Vswa SWA 0 PULSE({vdd} 0 {period/2 + overlap} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2 + overlap - edge} {period})

* a mismatch sample or a corner can lose the operating point that starts a transient where a plain op converges;
* nodesets at the core's typical levels keep Newton near it, the start-up node SU at the supply
.nodeset v(IIN)=0.9 v(xcore.g1)=1.65 v(xcore.g2)=2.35 v(xcore.xbias.cr)=0.78 v(xcore.xbias.x)=0.77
.nodeset v(xcore.xbias.su)={vdd}

.option reltol=1e-6
.csparam period={period} hold={hold} t_stop={9 * hold * period}

.control
let slope_held = 0
let slope_commutating = 0
let vce_max = 0
let vce_min = 10

* held: SWA high and SWB low (their values at t = 0), each output swept down from 2.5 V with the other at vout,
* because a sweep that starts at 1.0 V loses its first point at slow_cold; the sweeps run at the default reltol,
* because 1e-6 stalls their first operating point
option reltol=1e-3
foreach output v3 v4
  dc $output 2.5 1.0 -0.1
  let current = -i($output)
  if length(current) < 16
    echo "Error: the sweep of $output stopped before 2.5 V"
    quit 1
  end
  let k = 0
  while k < length(current) - 1
    let slope = abs(current[k + 1] - current[k]) / (0.1 * current[k + 1]) * 1e6
    if slope > slope_held
      let slope_held = slope
    end
    let k = k + 1
  end
  let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
  let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
  let vce_r = v(iin) - v(xcore.xmirror.er)
  let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
  foreach vce vce_a vce_b vce_r vce_replica
    if vecmax($vce) > vce_max
      let vce_max = vecmax($vce)
    end
    if vecmin($vce) < vce_min
      let vce_min = vecmin($vce)
    end
  end
end

* commutating: OUT3 on the staircase, each level's current averaged over its last two periods; reltol 1e-5 gives the
* slopes of 1e-6 to five digits in a tenth of the time
option reltol=1e-5
tran 1n $&t_stop
let current = -i(v3)
compose levels values 2.5 2.4 2.3 2.2 1.75 1.3 1.2 1.1 1.0
let average = vector(9)
let k = 0
while k < 9
  let t_from = (k * hold + hold - 2) * period
  let t_to = (k * hold + hold) * period
  meas tran charge integ current from=$&t_from to=$&t_to
  let average[k] = charge / (t_to - t_from)
  let k = k + 1
end
let k = 0
while k < 8
  let slope = abs((average[k + 1] - average[k]) / ((levels[k + 1] - levels[k]) * average[k])) * 1e6
  if slope > slope_commutating
    let slope_commutating = slope
  end
  let k = k + 1
end
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
foreach vce vce_a vce_b vce_r vce_replica
  if vecmax($vce) > vce_max
    let vce_max = vecmax($vce)
  end
  if vecmin($vce) < vce_min
    let vce_min = vecmin($vce)
  end
end

let ppm_per_v = slope_held
if slope_commutating > slope_held
  let ppm_per_v = slope_commutating
end
let vce_max_v = vce_max
let vce_min_v = vce_min
print slope_held slope_commutating
print ppm_per_v vce_max_v vce_min_v
.endc

.end
