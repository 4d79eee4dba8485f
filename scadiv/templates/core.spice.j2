* core of the divider, written by scadiv build from {{ source }}; do not edit
* the mirror, steering and bias, with the switch gates SWA and SWB as pins, and the regulators' outputs A3 and A4 apart
* from the lower cascodes' gates GL3 and GL4, which the level above joins

{{ mirror }}
{{ steering }}
{{ bias }}
.subckt core SWA SWB IIN OUT3 OUT4 VDD VSS A3 A4 GL3 GL4
Xmirror IIN CA CB VSS mirror
Xsteering CA CB SWA SWB G1 G2 VS IB A3 A4 GL3 GL4 OUT3 OUT4 VDD VSS steering
Xbias IIN G1 G2 VS IB VDD VSS bias
.ends core
