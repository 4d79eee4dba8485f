* hold: the held movement of S3 and S4 while OUT3, then OUT4, steps from 1.0 to 1.1 V with SWA high, read from a
* transient that starts at power-up

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

* supplies and IIN ramped in 1 us; the regulators' shared IB settles with a time constant of about 1 us, so the first
* reading waits until 12 us, and each step is read 3 us after its ramp
.param t_up=12u dwell=3u ramp=10n low=1.0 high=1.1
Vdd VDD 0 PWL(0 0 1u {vdd})
Vss VSS 0 0
Iin VDD IIN PWL(0 0 1u {iin})
V3 OUT3 0 PWL(0 {low} {t_up} {low} {t_up + ramp} {high})
V4 OUT4 0 PWL(0 {low} {t_up + dwell} {low} {t_up + dwell + ramp} {high})
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 method=gear klu num_threads=1
.csparam t_low={t_up} t_three={t_up + dwell} t_four={t_up + 2 * dwell} step={high - low} current={iin}

.control
tran 10n $&t_four 0 50n uic
let total = -i(v3) - i(v4)
meas tran s3_low find v(xcore.xsteering.s3) at=$&t_low
meas tran s3_high find v(xcore.xsteering.s3) at=$&t_three
meas tran s4_low find v(xcore.xsteering.s4) at=$&t_three
meas tran s4_high find v(xcore.xsteering.s4) at=$&t_four
meas tran total_low find total at=$&t_low
meas tran total_three find total at=$&t_three
meas tran total_four find total at=$&t_four

* a point whose I3 + I4 lies more than 2 % from IIN is the bias's collapsed state, not its working point
let worst = max(abs(total_low / current - 1), max(abs(total_three / current - 1), abs(total_four / current - 1)))
if worst > 0.02
  echo "Error: I3 + I4 lies more than 2 % from IIN at a held point, so the bias is not at its working point"
  quit 1
end
let s3_mv_per_v = max(abs(s3_high - s3_low), abs(s4_high - s4_low)) / step * 1e3
print s3_mv_per_v
echo "I3 + I4 lies within $&worst of IIN at the held points"
.endc

.end
