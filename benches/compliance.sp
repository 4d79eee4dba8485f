* compliance: output current against output voltage, held and commutating, with the HBT VCE range

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS core

* supplies and IIN ramped in 1 us, because a step from zero stalled the Gear run of the extracted core at typical
Vdd VDD 0 PWL(0 0 1u {vdd})
Vss VSS 0 0
Iin VDD IIN PWL(0 0 1u {iin})

* from zero the core starts up with SWA high and SWB low and settles, OUT3 and then OUT4 step down from 2.5 to
* 1.0 V in 0.1 V steps with the other output at vout, each level held for dwell and its last half averaged, and then
* the gates commutate while OUT3 steps down the staircase, each level held for hold periods and its last two
* averaged
.param overlap=0.3n
.param period={1/fchop} edge=100p hold=3 ramp=1n settle=6u dwell=4u
.param step={hold * period} t_sweep_4={2*settle + 16*dwell} t_held={2*settle + 32*dwell}
V3 OUT3 0 PWL(0 2.5 {settle + 1*dwell} 2.5 {settle + 1*dwell + ramp} 2.4 {settle + 2*dwell} 2.4
+ {settle + 2*dwell + ramp} 2.3 {settle + 3*dwell} 2.3 {settle + 3*dwell + ramp} 2.2 {settle + 4*dwell} 2.2
+ {settle + 4*dwell + ramp} 2.1 {settle + 5*dwell} 2.1 {settle + 5*dwell + ramp} 2 {settle + 6*dwell} 2
+ {settle + 6*dwell + ramp} 1.9 {settle + 7*dwell} 1.9 {settle + 7*dwell + ramp} 1.8 {settle + 8*dwell} 1.8
+ {settle + 8*dwell + ramp} 1.7 {settle + 9*dwell} 1.7 {settle + 9*dwell + ramp} 1.6 {settle + 10*dwell} 1.6
+ {settle + 10*dwell + ramp} 1.5 {settle + 11*dwell} 1.5 {settle + 11*dwell + ramp} 1.4 {settle + 12*dwell} 1.4
+ {settle + 12*dwell + ramp} 1.3 {settle + 13*dwell} 1.3 {settle + 13*dwell + ramp} 1.2 {settle + 14*dwell} 1.2
+ {settle + 14*dwell + ramp} 1.1 {settle + 15*dwell} 1.1 {settle + 15*dwell + ramp} 1 {settle + 16*dwell} 1
+ {settle + 16*dwell + ramp} {vout} {t_held} {vout} {t_held + ramp} 2.5 {t_held + 1*step} 2.5
+ {t_held + 1*step + ramp} 2.4 {t_held + 2*step} 2.4 {t_held + 2*step + ramp} 2.3 {t_held + 3*step} 2.3
+ {t_held + 3*step + ramp} 2.2 {t_held + 4*step} 2.2 {t_held + 4*step + ramp} 1.75 {t_held + 5*step} 1.75
+ {t_held + 5*step + ramp} 1.3 {t_held + 6*step} 1.3 {t_held + 6*step + ramp} 1.2 {t_held + 7*step} 1.2
+ {t_held + 7*step + ramp} 1.1 {t_held + 8*step} 1.1 {t_held + 8*step + ramp} 1 {t_held + 9*step} 1)
V4 OUT4 0 PWL(0 {vout} {settle + 16*dwell} {vout} {settle + 16*dwell + ramp} 2.5 {t_sweep_4 + 1*dwell} 2.5
+ {t_sweep_4 + 1*dwell + ramp} 2.4 {t_sweep_4 + 2*dwell} 2.4 {t_sweep_4 + 2*dwell + ramp} 2.3
+ {t_sweep_4 + 3*dwell} 2.3 {t_sweep_4 + 3*dwell + ramp} 2.2 {t_sweep_4 + 4*dwell} 2.2
+ {t_sweep_4 + 4*dwell + ramp} 2.1 {t_sweep_4 + 5*dwell} 2.1 {t_sweep_4 + 5*dwell + ramp} 2
+ {t_sweep_4 + 6*dwell} 2 {t_sweep_4 + 6*dwell + ramp} 1.9 {t_sweep_4 + 7*dwell} 1.9
+ {t_sweep_4 + 7*dwell + ramp} 1.8 {t_sweep_4 + 8*dwell} 1.8 {t_sweep_4 + 8*dwell + ramp} 1.7
+ {t_sweep_4 + 9*dwell} 1.7 {t_sweep_4 + 9*dwell + ramp} 1.6 {t_sweep_4 + 10*dwell} 1.6
+ {t_sweep_4 + 10*dwell + ramp} 1.5 {t_sweep_4 + 11*dwell} 1.5 {t_sweep_4 + 11*dwell + ramp} 1.4
+ {t_sweep_4 + 12*dwell} 1.4 {t_sweep_4 + 12*dwell + ramp} 1.3 {t_sweep_4 + 13*dwell} 1.3
+ {t_sweep_4 + 13*dwell + ramp} 1.2 {t_sweep_4 + 14*dwell} 1.2 {t_sweep_4 + 14*dwell + ramp} 1.1
+ {t_sweep_4 + 15*dwell} 1.1 {t_sweep_4 + 15*dwell + ramp} 1 {t_sweep_4 + 16*dwell} 1 {t_held + ramp} {vout})
Vswa SWA 0 PULSE({vdd} 0 {t_held + period/2 + overlap} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {t_held + period/2} {edge} {edge} {period/2 + overlap - edge} {period})

.option reltol=1e-5
.csparam period={period} hold={hold} settle={settle} dwell={dwell} t_sweep_4={t_sweep_4} t_held={t_held}
.csparam t_stop={t_held + 9 * step}

.control
* no operating point: its Newton start failed on the extracted core, where the resistors' bend heads are floating
* nets tied by 1e15 ohm, so each run starts from zero with uic and the start-up path brings the bias up
let slope_held = 0
let slope_commutating = 0
let vce_max = 0
let vce_min = 10
let first = 0
let last = 0
let now = 0
let k = 0
let t_from = 0
let t_to = 0

* held: the run up to the first commutation, with Gear integration at reltol 1e-6, because the levels lie a few
* ppm apart and trapezoidal steps left 1 ppm of noise; each level's average less the first level's, so that those
* ppm keep their digits. A level needs its 4 us: on the schematic at typical this gives 5.69 ppm/V against 5.68 ppm/V
* from operating points, where levels of 1 us gave 18.3 ppm/V
option reltol=1e-6 method=gear
tran 10n $&t_held 0 uic
if time[length(time) - 1] < t_held - 1e-9
  echo "Error: the held run stopped before its last level"
  quit 1
end
let current_3 = -i(v3)
let current_4 = -i(v4)
foreach output 3 4
  let first = settle
  if $output = 4
    let first = t_sweep_4
  end
  let t_from = first + dwell / 2
  let t_to = first + dwell
  meas tran reference avg current_$output from=$&t_from to=$&t_to
  let offset = current_$output - reference
  let last = 0
  let k = 1
  while k < 16
    let t_from = first + (k + 0.5) * dwell
    let t_to = first + (k + 1) * dwell
    meas tran charge integ offset from=$&t_from to=$&t_to
    let now = charge / (t_to - t_from)
    let slope = abs(now - last) / (0.1 * reference) * 1e6
    if slope > slope_held
      let slope_held = slope
    end
    let last = now
    let k = k + 1
  end
end

* VCE of every group and of the replicas over the held levels
let t_from = settle
let t_to = t_held
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
foreach vce vce_a vce_b vce_r vce_replica
  meas tran highest max $vce from=$&t_from to=$&t_to
  meas tran lowest min $vce from=$&t_from to=$&t_to
  if highest > vce_max
    let vce_max = highest
  end
  if lowest < vce_min
    let vce_min = lowest
  end
end

* commutating: the run again with trapezoidal steps at reltol 1e-5 and the held levels shortened to 10 ns, which it
* does not use
alterparam dwell=10n
reset
let t_held = 2 * settle + 32 * 10e-9
let t_stop = t_held + 9 * hold * period
option reltol=1e-5 method=trap
tran 1n $&t_stop 0 uic
if time[length(time) - 1] < t_stop - 1e-9
  echo "Error: the commutating run stopped before its last level"
  quit 1
end
let current_3 = -i(v3)
compose levels values 2.5 2.4 2.3 2.2 1.75 1.3 1.2 1.1 1.0
let average = vector(9)
let k = 0
while k < 9
  let t_from = t_held + (k * hold + hold - 2) * period
  let t_to = t_held + (k * hold + hold) * period
  meas tran charge integ current_3 from=$&t_from to=$&t_to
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

* and over the commutating staircase from its second period, the switch edges included; the first period still
* carries the step from the shortened levels
let t_from = t_held + period
let t_to = t_stop
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
foreach vce vce_a vce_b vce_r vce_replica
  meas tran highest max $vce from=$&t_from to=$&t_to
  meas tran lowest min $vce from=$&t_from to=$&t_to
  if highest > vce_max
    let vce_max = highest
  end
  if lowest < vce_min
    let vce_min = lowest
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
