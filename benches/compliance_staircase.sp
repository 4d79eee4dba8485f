* compliance, held in a transient: a power-up with SWA high, then the swept output stepped down a level every dwell

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

Vdd VDD 0 PWL(0 0 1u {vdd})
Vss VSS 0 0
Iin VDD IIN PWL(0 0 1u {iin})
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* V3 and V4 come from scadiv.compliance, which steps the swept output from 2.6 V down to 1.0 V in 0.1 V steps, one
* every dwell after t_up, and reads each level at its end; steps of up to 200 ns let each level end at its DC state
* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 method=gear klu num_threads=1
.csparam t_stop={t_up + 17 * dwell}

.control
set numdgt=15
set wr_vecnames
set wr_singlescale
tran 10n $&t_stop 0 200n uic
let i3 = -i(v3)
let i4 = -i(v4)
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
wrdata staircase.data v(out3) v(out4) i3 i4 vce_a vce_b vce_r vce_replica
.endc

.end
