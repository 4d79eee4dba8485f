* steering of the divider, written by scadiv build from {{ source }}; do not edit
{% macro fet(device) %}w={{ width(device) }}u l={{ "%g"|format(device.l) }}u ng={{ device.ng }}{% endmacro %}

* folded cascode: S against VS, output on the lower cascode's gate; the pair sits in its own NWell on T, and the clamp
* in its own NWell on OUT, so that it holds OUT below G1 plus a threshold free of body effect while the bias or VS is
* not yet up
.subckt regulator VS S OUT G1 IB VBP VDD VSS
XT T VBP VDD VDD sg13_hv_pmos {{ fet(regulator.tail) }}
XPV FV VS T T sg13_hv_pmos {{ fet(regulator.pair) }}
XPS FS S T T sg13_hv_pmos {{ fet(regulator.pair) }}
XNV FV IB VSS VSS sg13_hv_nmos {{ fet(regulator.sink) }}
XNS FS IB VSS VSS sg13_hv_nmos {{ fet(regulator.sink) }}
XCV D G1 FV VSS sg13_hv_nmos {{ fet(regulator.cascode) }}
XCS OUT G1 FS VSS sg13_hv_nmos {{ fet(regulator.cascode) }}
XLV D D VDD VDD sg13_hv_pmos {{ fet(regulator.load) }}
XLS OUT D VDD VDD sg13_hv_pmos {{ fet(regulator.load) }}
XK VSS G1 OUT OUT sg13_hv_pmos {{ fet(regulator.clamp) }}
XC VSS OUT VSS VSS sg13_hv_nmos {{ fet(regulator.capacitor) }}
.ends regulator

.subckt steering CA CB SWA SWB G1 G2 VS IB A3 A4 GL3 GL4 OUT3 OUT4 VDD VSS
* switches: SWA takes A to OUT3 and B to OUT4, SWB the other way round
XSA3 S3 SWA CA VSS sg13_hv_nmos {{ fet(switch) }}
XSB4 S4 SWA CB VSS sg13_hv_nmos {{ fet(switch) }}
XSA4 S4 SWB CA VSS sg13_hv_nmos {{ fet(switch) }}
XSB3 S3 SWB CB VSS sg13_hv_nmos {{ fet(switch) }}

* stacked cascodes; the lower gates are ports, driven by the regulators' outputs A3 and A4 one level up
XL3 M3 GL3 S3 VSS sg13_hv_nmos {{ fet(lower) }}
XL4 M4 GL4 S4 VSS sg13_hv_nmos {{ fet(lower) }}
XU3 OUT3 G2 M3 VSS sg13_hv_nmos {{ fet(upper) }}
XU4 OUT4 G2 M4 VSS sg13_hv_nmos {{ fet(upper) }}

* regulators and their bias
XBN IB IB VSS VSS sg13_hv_nmos {{ fet(regulator.bias_nmos) }}
XBC VBP IB VSS VSS sg13_hv_nmos {{ fet(regulator.bias_nmos) }}
XBP VBP VBP VDD VDD sg13_hv_pmos {{ fet(regulator.bias_pmos) }}
XR3 VS S3 A3 G1 IB VBP VDD VSS regulator
XR4 VS S4 A4 G1 IB VBP VDD VSS regulator
.ends steering
