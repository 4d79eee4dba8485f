* core of the divider, written by scadiv build from {{ source }}; do not edit
* the mirror, steering and bias, with the switch gates SWA and SWB as pins

{{ mirror }}
{{ steering }}
{{ bias }}
.subckt core SWA SWB IIN OUT3 OUT4 VDD VSS
Xmirror IIN CA CB VSS mirror
Xsteering CA CB SWA SWB G1 G2 OUT3 OUT4 VSS steering
Xbias IIN G1 G2 VDD VSS bias
.ends core
