* loop: each regulation loop broken between its regulator's output and its lower cascode's gate, with the outputs at
* vloop and SWA high; Tian's voltage and current injections, then the held movement of S3 and S4 for a 0.1 V step

Xcore SWA SWB IIN OUT3 OUT4 VDD VSS A3 A4 GL3 GL4 core

Vdd VDD 0 {vdd}
Vss VSS 0 0
Iin VDD IIN {iin}
V3 OUT3 0 {vloop} ac 0
V4 OUT4 0 {vloop} ac 0
Vswa SWA 0 {vdd}
Vswb SWB 0 0

* probes: a voltage in series from the regulator's output to the gate, and a current into the gate
Vp3 A3 GL3 0 ac 0
Ip3 0 GL3 0 ac 0
Vp4 A4 GL4 0 ac 0
Ip4 0 GL4 0 ac 0

* the tighter abstol and vntol made every operating point of the R-C core converge to one level at typical, where
* the defaults left I3 + I4 up to 1.4 % apart between points of one bias
.option reltol=1e-5 abstol=1e-14 vntol=1e-9
.csparam vloop={vloop} step_from={step_from} step_to={step_to} held={held}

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

* held: the movement of S3 (S4) per volt of its output at both ends of the step, each from an ac point at 10 Hz
* about its own operating point; the lower end is the first operating point's bias, whose I3 + I4 stands for it, because the difference of two operating points of the R-C core moved by tens of
* uV where one of them needed ngspice's transient operating point; only the run at the step's level does it
if held = 1
  alter v3 ac = 1
  alter v3 = $&step_from
  ac lin 1 10 10
  let sense = v(xcore.xsteering.s3)
  wrdata move3_low.data v(out3) sense
  alter v3 = $&step_to
  op
  let total3_high = -i(v3) - i(v4)
  print total3_high
  ac lin 1 10 10
  let sense = v(xcore.xsteering.s3)
  wrdata move3_high.data v(out3) sense
  alter v3 = $&vloop
  alter v3 ac = 0
  alter v4 ac = 1
  alter v4 = $&step_from
  ac lin 1 10 10
  let sense = v(xcore.xsteering.s4)
  wrdata move4_low.data v(out4) sense
  alter v4 = $&step_to
  op
  let total4_high = -i(v3) - i(v4)
  print total4_high
  ac lin 1 10 10
  let sense = v(xcore.xsteering.s4)
  wrdata move4_high.data v(out4) sense
  alter v4 = $&vloop
  alter v4 ac = 0
end
.endc

.end
