* loop: each regulation loop broken between its regulator's output and its lower cascode's gate, with the outputs at
* vloop and SWA high; Tian's voltage and current injections, then the held movement of S3 and S4 for a 0.1 V step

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

.option reltol=1e-5
.csparam vloop={vloop} step_from={step_from} step_to={step_to}

.control
set numdgt=15
set wr_vecnames
set wr_singlescale

op
let i3 = -i(v3)
let i4 = -i(v4)
let s3 = v(xcore.xsteering.s3)
let s4 = v(xcore.xsteering.s4)
let vs = v(xcore.vs)
print i3 i4 s3 s4 vs

alter vp3 ac = 1
ac dec 20 10 1g
wrdata loop3_voltage.data v(a3) v(gl3) i(vp3)
alter vp3 ac = 0
alter ip3 ac = 1
ac dec 20 10 1g
wrdata loop3_current.data v(a3) v(gl3) i(vp3)
alter ip3 ac = 0

alter vp4 ac = 1
ac dec 20 10 1g
wrdata loop4_voltage.data v(a4) v(gl4) i(vp4)
alter vp4 ac = 0
alter ip4 ac = 1
ac dec 20 10 1g
wrdata loop4_current.data v(a4) v(gl4) i(vp4)

* held: each output stepped by 0.1 V with the other at vloop, every point an operating point of its own, because a dc
* sweep from the nodesets fell back on ngspice's transient operating point at slow_cold where op converged
alter v3 = $&step_from
op
let out3_low = v(out3)
let sense3_low = v(xcore.xsteering.s3)
let total3_low = -i(v3) - i(v4)
print out3_low sense3_low total3_low
alter v3 = $&step_to
op
let out3_high = v(out3)
let sense3_high = v(xcore.xsteering.s3)
let total3_high = -i(v3) - i(v4)
print out3_high sense3_high total3_high
alter v3 = $&vloop
alter v4 = $&step_from
op
let out4_low = v(out4)
let sense4_low = v(xcore.xsteering.s4)
let total4_low = -i(v3) - i(v4)
print out4_low sense4_low total4_low
alter v4 = $&step_to
op
let out4_high = v(out4)
let sense4_high = v(xcore.xsteering.s4)
let total4_high = -i(v3) - i(v4)
print out4_high sense4_high total4_high
alter v4 = $&vloop
.endc

.end
