* compliance, held: OUT3 or OUT4 (swept) stepped from 2.5 to 1.0 V with the other output at vout and SWA high

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}
V3 OUT3 0 {level3}
V4 OUT4 0 {level4}
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* one OpenMP thread, and Sparse 1.3, where KLU stalled a sweep (doc/core.rst, "Solver")
.option reltol=1e-5 num_threads=1
.csparam swept={swept}

.control
set numdgt=15
set wr_vecnames
set wr_singlescale

* each sweep starts a step above 2.5 V and scadiv.compliance drops that point, so that every level that it keeps is
* reached by a step from the one above, as in the held transient that stands in where a sweep fails
if swept = 3
  dc V3 2.6 1.0 -0.1
else
  dc V4 2.6 1.0 -0.1
end
let i3 = -i(v3)
let i4 = -i(v4)
let vce_a = v(xcore.ca) - v(xcore.xmirror.ea)
let vce_b = v(xcore.cb) - v(xcore.xmirror.eb)
let vce_r = v(iin) - v(xcore.xmirror.er)
let vce_replica = v(xcore.xbias.cr) - v(xcore.xbias.er)
wrdata held.data v(out3) v(out4) i3 i4 vce_a vce_b vce_r vce_replica
.endc

.end
