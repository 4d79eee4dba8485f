* loop: each regulation loop broken between its regulator's output and its lower cascode's gate, with the outputs at
* vloop and SWA high, by Tian's voltage and current injections

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS A3 A4 GL3 GL4 core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}
V3 OUT3 0 {vloop}
V4 OUT4 0 {vloop}
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* probes: a voltage in series from the regulator's output to the gate, and a current into the gate
Vp3 A3 GL3 0 ac 0
Ip3 0 GL3 0 ac 0
Vp4 A4 GL4 0 ac 0
Ip4 0 GL4 0 ac 0

* the operating point is ngspice's transient one by Gear from zero, 40 us in steps of 100 ns, with Newton's method, gmin
* and source stepping skipped. Newton's method failed on the R-C core from the power-up levels, and the trapezoidal
* transient operating point left I3 0.3 to 4 % low (doc/core.rst, "Solver"). Each ac analysis repeats it.
* KLU and one OpenMP thread (doc/core.rst, "Solver")
.option reltol=1e-5 abstol=1e-14 vntol=1e-9 method=gear klu num_threads=1

.control
set numdgt=15
set wr_vecnames
set wr_singlescale

optran 0 0 0 100n 40u 0
op
let i3 = -i(v3)
let i4 = -i(v4)
let s3 = v(xcore.xsteering.s3)
let s4 = v(xcore.xsteering.s4)
let vs = v(xcore.vs)
print i3 i4 s3 s4 vs

alter vp3 ac = 1
ac dec 10 10 1g
wrdata loop3_voltage.data v(a3) v(gl3) i(vp3)
alter vp3 ac = 0
alter ip3 ac = 1
ac dec 10 10 1g
wrdata loop3_current.data v(a3) v(gl3) i(vp3)
alter ip3 ac = 0

alter vp4 ac = 1
ac dec 10 10 1g
wrdata loop4_voltage.data v(a4) v(gl4) i(vp4)
alter vp4 ac = 0
alter ip4 ac = 1
ac dec 10 10 1g
wrdata loop4_current.data v(a4) v(gl4) i(vp4)
alter ip4 ac = 0
.endc

.end
