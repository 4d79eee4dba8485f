* compliance, commutating: the gates commutate at fchop while OUT3 steps down with OUT4 at vout

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}

* each level held for hold periods and averaged over its last two; SWA is high at the operating point, as with EN low
.param overlap=0.3n
.param period={1/fchop} edge=100p hold=3 ramp=1n step={hold * period}
V3 OUT3 0 PWL(0 2.5 {1*step} 2.5 {1*step + ramp} 2.4 {2*step} 2.4 {2*step + ramp} 2.3 {3*step} 2.3
+ {3*step + ramp} 2.2 {4*step} 2.2 {4*step + ramp} 1.75 {5*step} 1.75 {5*step + ramp} 1.3 {6*step} 1.3
+ {6*step + ramp} 1.2 {7*step} 1.2 {7*step + ramp} 1.1 {8*step} 1.1 {8*step + ramp} 1)
V4 OUT4 0 {vout}
Vswa SWA 0 PULSE({vdd} 0 {period/2 + overlap} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2 + overlap - edge} {period})

* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 klu num_threads=1
.csparam period={period} hold={hold} t_stop={9 * step} half={iin / 2}

.control
let slope_commutating = 0
let vce_max_commutating = 0
let vce_min_commutating = 10
let k = 0
let t_from = 0
let t_to = 0

* steps of up to 5 ns moved the slope at fast_hot by 1.2 ppm/V against 1 ns, in under half the time
tran 1n $&t_stop 0 5n
if time[length(time) - 1] < t_stop - 1e-9
  echo "Error: the commutating run stopped before its last level"
  quit 1
end

* I3 less half of IIN is integrated, so that each level's average keeps its ppm through the seven digits of a meas
let offset_3 = -i(v3) - half
let offset_total = -i(v3) - i(v4) - 2 * half
compose levels values 2.5 2.4 2.3 2.2 1.75 1.3 1.2 1.1 1.0
let average = vector(9)
while k < 9
  let t_from = (k * hold + hold - 2) * period
  let t_to = (k * hold + hold) * period
  meas tran charge integ offset_3 from=$&t_from to=$&t_to
  let average[k] = charge / (t_to - t_from)
  let k = k + 1
end
let k = 0
while k < 8
  let slope = abs((average[k + 1] - average[k]) / ((levels[k + 1] - levels[k]) * (half + average[k]))) * 1e6
  if slope > slope_commutating
    let slope_commutating = slope
  end
  let k = k + 1
end

* I3 + I4 over the first level, for the guard against a collapsed bias
let t_from = (hold - 2) * period
let t_to = hold * period
meas tran charge_total integ offset_total from=$&t_from to=$&t_to
let total_commutating = 2 * half + charge_total / (t_to - t_from)

* VCE from the second period, the switch edges included
let t_from = period
let t_to = t_stop
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
foreach vce vce_a vce_b vce_r vce_replica
  meas tran highest max $vce from=$&t_from to=$&t_to
  meas tran lowest min $vce from=$&t_from to=$&t_to
  if highest > vce_max_commutating
    let vce_max_commutating = highest
  end
  if lowest < vce_min_commutating
    let vce_min_commutating = lowest
  end
end
print slope_commutating total_commutating vce_max_commutating vce_min_commutating
.endc

.end
