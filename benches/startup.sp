* startup: supplies ramped with IIN absent, IIN applied late, supplies ramped down, outputs at 2.5 V

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

* VDD up in t_ramp, IIN 10 us after that, VDD down a tail after the IIN step; held = 1 gives the held run of the
* final value instead, with IIN ramped up together with VDD and the gates held. Both supplies switched on at once
* stopped the held run of the extracted core at slow_cold in its first 20 ps
.param held=0
.param period={1/fchop} edge=100p overlap=0.3n
.param t_ramp=1u t_iin={t_ramp + 10u} tail=40u t_down={t_iin + tail} t_stop={t_down + t_ramp} t_hold=12u
Vdd VDD 0 PWL(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_stop} 0)
Vss VSS 0 0
Iin VDD IIN PWL(0 0 {t_ramp} {held * iin} {t_iin} {held * iin} {t_iin + 10n} {iin} {t_down} {iin} {t_stop} 0)
V3 OUT3 0 2.5
V4 OUT4 0 2.5

* ideal gate pulses at the full supply from the start, SWA high and SWB low until the first edge
Vswa SWA 0 PULSE({vdd} 0 {period/2 + overlap + held} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {period/2 + held} {edge} {edge} {period/2 + overlap - edge} {period})

* reltol 1e-4 moved the largest VCE by 3.4 mV at slow_cold and under 1 mV elsewhere against 1e-5, in 60 % of the time
* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-4 method=gear klu num_threads=1
.csparam period={period} t_iin={t_iin} t_down={t_down} t_stop={t_stop} t_hold={t_hold}

.control
let final = 0
let settle_us = 0
let vce_max_v = 0

* the final value, (I_A + I_B)/2 with the gates held, from the end of a held run: the operating point itself has no
* Newton start on the extracted core, where the resistors' bend heads are floating nets tied by 1e15 ohm, so both
* runs start from zero with uic
alterparam held=1
reset
tran 2n $&t_hold 0 10n uic
let both = -(i(v3) + i(v4)) / 2
let t_from = t_hold - 2e-6
meas tran held_current avg both from=$&t_from to=$&t_hold
let final = held_current
alterparam held=0
reset

* steps of up to 10 ns moved the largest VCE at typical by 0.15 mV against 2 ns and left the final value and the
* settling time as they were
tran 2n $&t_stop 0 10n uic
let current = -i(v3)

* I3 averaged over each whole period from the IIN step to the power-down
let periods = floor((t_down - t_iin) / period)
let average = vector(periods)
let k = 0
while k < periods
  let t_from = t_iin + k * period
  let t_to = t_from + period
  meas tran charge integ current from=$&t_from to=$&t_to
  let average[k] = charge / period
  let k = k + 1
end

* settled from the end of the last period that lies outside 0.1 %; a run whose last 10 us lie outside never settled
let settle_us = 0
let k = 0
while k < periods
  if abs(average[k] / final - 1) > 1e-3
    let settle_us = (k + 1) * period * 1e6
  end
  let k = k + 1
end
let window = floor(10e-6 / period)
let k = periods - window
while k < periods
  if abs(average[k] / final - 1) > 1e-3
    let settle_us = (t_stop - t_iin) * 1e6
  end
  let k = k + 1
end

* every HBT over the whole run, replicas included
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
foreach vce vce_a vce_b vce_r vce_replica
  if vecmax($vce) > vce_max_v
    let vce_max_v = vecmax($vce)
  end
end
let final_ua = final * 1e6
print final_ua settle_us vce_max_v
.endc

.end
