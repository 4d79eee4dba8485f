* stand-in for the clock cell: ideal gate pulses of known timing, for testing the clock bench and its figures

.param delay=2n skew=0 overlap_ab=0.3n overlap_ba=0.3n
.param low_a=0 high_a={vdd} low_b=0 high_b={vdd} ivdd_standin=100u ivddl_standin=20u

* each commutation is centred delay after a CLK rising edge, the SWA to SWB one shifted further by skew, and the
* overlaps are counted between the 50 % points of the 100 ps ramps; low_x and high_x can hold a gate still
.subckt clock CLK EN SWA SWB VDDL VDD VSS
.param period={1/(2*fchop)} ramp=100p
.param width_a={period + skew + (overlap_ab + overlap_ba)/2 - ramp}
.param width_b={period - skew + (overlap_ab + overlap_ba)/2 - ramp}
Vpa PA VSS PULSE({low_a} {high_a} {delay - overlap_ba/2 - ramp/2} {ramp} {ramp} {width_a} {2 * period})
Vpb PB VSS PULSE({low_b} {high_b} {delay + period + skew - overlap_ab/2 - ramp/2} {ramp} {ramp} {width_b} {2 * period})

* with EN low SWA goes to VDD and SWB to VSS
Bswa SWA VSS V = v(pa) * v(en) / v(vddl) + v(vdd) * (1 - v(en) / v(vddl))
Bswb SWB VSS V = v(pb) * v(en) / v(vddl)

* supply loads of known current
Rvdd VDD VSS {vdd / ivdd_standin}
Rvddl VDDL VSS {vddl / ivddl_standin}
.ends clock
