* compliance, power-up: supplies and IIN ramped with SWA high and the outputs at level3 and level4, the level of
* every net written at the end

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core

Vdd VDD 0 PWL(0 0 1u {vdd})
Vss VSS 0 0
Iin VDD IIN PWL(0 0 1u {iin})
V3 OUT3 0 {level3}
V4 OUT4 0 {level4}
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 method=gear klu num_threads=1
.csparam t_up={up}

.control
* only the last 10 ns are kept, and the step is capped at 10 ns, because the cap otherwise follows that window
let t_from = t_up - 10e-9
tran 10n $&t_up $&t_from 10n uic
set filetype=ascii
write powerup.raw
.endc

.end
