* stand-in for the mirror: ideal sinks of known ratio, for testing the bench deck alone
.subckt mirror IIN CA CB VSS
Rbase IIN VSS 4.75k
Ia CA VSS {ia_standin}
Ib CB VSS {ib_standin}
.ends mirror
