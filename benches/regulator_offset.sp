* regulator offset: the steering with SWA high, each collector sinking half of IIN, and VS, G1, G2 and IB held at the
* core's typical levels; S3 - VS and S4 - VS are the two regulators' input offsets

Xsteering CA CB SWA SWB G1 G2 VS IB GL3 GL4 GL3 GL4 OUT3 OUT4 VDD VSS steering

Vdd VDD 0 {vdd}
Vss VSS 0 0
Ica CA 0 {iin/2}
Icb CB 0 {iin/2}
Vswa SWA 0 {vdd}
Vswb SWB 0 0
V3 OUT3 0 {vout}
V4 OUT4 0 {vout}

* levels of the core's schematic at typical
Vvs VS 0 0.766
Vg1 G1 0 1.654
Vg2 G2 0 2.304
Iib VDD IB 1.25u

.nodeset v(xsteering.s3)=0.766 v(xsteering.s4)=0.766 v(gl3)=1.8 v(gl4)=1.8

* one OpenMP thread (doc/core.rst, "Solver")
.option num_threads=1

.control
op
let offset3_mv = (v(xsteering.s3) - v(vs)) * 1e3
let offset4_mv = (v(xsteering.s4) - v(vs)) * 1e3
print offset3_mv offset4_mv
.endc

.end
