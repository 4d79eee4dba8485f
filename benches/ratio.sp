* ratio: |I3/I4 - 1| of the core commutating with ideal gate pulses, averaged over whole periods

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}
V3 OUT3 0 {vout}
V4 OUT4 0 {vout}

* SWA and SWB each lead for half a period and stay on for the overlap into the other's half, counted between the
* 50 % points of the edges; SWA starts high, as with EN low
.param overlap=0.3n
* the regulated core reaches its levels in the fourth period after power-up; four periods of settling gave the figure
* of sixteen within 0.2 ppm at typical and slow_cold on the R-C core, and five within 0.05 ppm
.param period={1/fchop} edge=100p settle=4 periods=2
Vswa SWA 0 PULSE({vdd} 0 {period/2 + overlap} {edge} {edge} {period/2 - overlap - edge} {period})
Vswb SWB 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2 + overlap - edge} {period})

* reltol 1e-5 leaves the schematic's error at typical and 0.3 ns at 1.3e-7 ppm, against under 1e-5 ppm at 1e-6
* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 klu num_threads=1
.csparam t_start={settle * period} t_stop={(settle + periods) * period} span={periods * period}

.control
* no operating point: its Newton start failed on the extracted core, where the resistors' bend heads are floating
* nets tied by 1e15 ohm, so the run starts from zero with uic, and the start-up path brings the bias up within the
* settling periods
tran 1n $&t_stop 0 uic
let i3 = -i(v3)
let i4 = -i(v4)
let i_supply = -i(vdd)
* the error is formed from the integral of I3 - I4 itself, because a meas result keeps about seven digits
let i_diff = i3 - i4
meas tran charge_diff integ i_diff from=$&t_start to=$&t_stop
meas tran charge_4 integ i4 from=$&t_start to=$&t_stop
meas tran charge_supply integ i_supply from=$&t_start to=$&t_stop
let error_ppm = abs(charge_diff / charge_4) * 1e6
let supply_ua = charge_supply / span * 1e6
print error_ppm supply_ua
.endc

.end
