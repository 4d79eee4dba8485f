* stand-in for the mirror: ideal sinks whose ratio takes one gaussian draw of 0.2 % sigma for each seed
.subckt mirror IIN CA CB VSS
.param draw = agauss(0, 1, 1)
Rbase IIN VSS 4.75k
Ia CA VSS {100e-6 * (1 + 0.002 * draw)}
Ib CB VSS 100e-6
.ends mirror
