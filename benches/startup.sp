* startup: supplies ramped with IIN absent, IIN applied late, supplies ramped down, outputs at 2.5 V

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS core

* VDD up in t_ramp, IIN 10 us after that, VDD down a tail after the IIN step
.param period={1/fchop} edge=100p overlap=0.3n
.param t_ramp=1u t_iin={t_ramp + 10u} tail=40u t_down={t_iin + tail} t_stop={t_down + t_ramp}
Vdd VDD 0 DC {vdd} PWL(0 0 {t_ramp} {vdd} {t_down} {vdd} {t_stop} 0)
Vss VSS 0 0
Iin VDD IIN DC {iin} PWL(0 0 {t_iin} 0 {t_iin + 10n} {iin} {t_down} {iin} {t_stop} 0)
V3 OUT3 0 2.5
V4 OUT4 0 2.5

* ideal gate pulses at the full supply from the start; SWA high and SWB low at the operating point
Vswa SWA 0 PULSE({vdd} 0 {period/2 + overlap} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2 + overlap - edge} {period})

* a mismatch sample or a corner can lose the operating point that starts a transient where a plain op converges;
* nodesets at the core's typical levels keep Newton near it, the start-up node SU at the supply
.nodeset v(IIN)=0.9 v(xcore.g1)=1.65 v(xcore.g2)=2.35 v(xcore.xbias.cr)=0.78 v(xcore.xbias.x)=0.77
.nodeset v(xcore.xbias.su)={vdd}

.option reltol=1e-5 method=gear
.csparam period={period} t_iin={t_iin} t_down={t_down} t_stop={t_stop}

.control
* the final value comes from a held operating point of the same deck, (I_A + I_B)/2
op
let final = -(i(v3) + i(v4)) / 2
setplot const
let final = op1.final

tran 2n $&t_stop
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
let vce_max_v = 0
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
