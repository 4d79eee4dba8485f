* mirror_mismatch: D of groups A and B with both collectors held at 0.75 V

Xmirror IIN CA CB VSS mirror

Vss VSS 0 0
Vsupply supply 0 {vdd}
Iin supply feed {iin}
Vfeed feed IIN 0
Vca CA 0 0.75
Vcb CB 0 0.75

* a mismatch sample can fail to find its operating point (fast_hot seed 48 of the schematic:
* "timestep too small", IIN at nan); a nodeset on the base at 0.9 V, within 0.15 V of its level at every corner, mends it
.nodeset v(IIN)=0.9

* one OpenMP thread (doc/core.rst, "Solver")
.option num_threads=1

.control
op
let ia = -i(vca)
let ib = -i(vcb)
let d_pct = (ia / ib - 1) * 100
let gain = (ia + ib) / i(vfeed)
let ia_ua = ia * 1e6
let ib_ua = ib * 1e6
let v_base = v(IIN)
print d_pct
print ia_ua ib_ua gain v_base
.endc

.end
