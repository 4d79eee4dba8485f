* divider, written by scadiv build from {{ source }}; do not edit
* the core and the clock, each regulator's output joined to its lower cascode's gate

{{ core }}
{{ clock }}
.subckt divider CLK EN IIN OUT3 OUT4 VDD VDDL VSS
Xcore SWA SWB IIN OUT3 OUT4 VDD VSS A3 A4 A3 A4 core
Xclock CLK EN SWA SWB VDDL VDD VSS clock
.ends divider
