* bias of the divider, written by scadiv build from {{ source }}; do not edit
{% macro fet(device) %}w={{ width(device) }}u l={{ "%g"|format(device.l) }}u ng={{ device.ng }}{% endmacro %}
{% macro rppd(device) %}rppd w={{ "%g"|format(device.w) }}u l={{ "%g"|format(device.l) }}u b={{ device.b }}{% endmacro %}

.subckt bias IIN G1 G2 VS IB VDD VSS
* replicas at the groups' current density, their collectors cascoded by G1 like the groups'
{% for n in range(bias.replicas) %}
XQ{{ n }} CR IIN ER VSS npn13G2 Nx=1
{% endfor %}
XRE ER VSS VSS {{ rppd(bias.replica_resistor) }}
XNR PG G1 CR VSS sg13_hv_nmos {{ fet(bias.replica_cascode) }}

* pmos mirror: the diode, the leg, the start-up copy and the regulators' current IB
XPD PG PG VDD VDD sg13_hv_pmos {{ fet(bias.mirror_pmos) }}
XPL G2 PG VDD VDD sg13_hv_pmos {{ fet(bias.mirror_pmos) }}
XPC SU PG VDD VDD sg13_hv_pmos {{ fet(bias.mirror_pmos) }}
XPA IB PG VDD VDD sg13_hv_pmos {{ fet(bias.regulator_source) }}

* level leg: G2, the top resistor, G1 on the diode, VS on the bottom resistor; each resistor is one rppd with its legs
* bent, because a chain of segments with floating middle nodes stalled the core's operating point
XRT G2 G1 VSS {{ rppd(bias.top_resistor) }}
XND G1 G1 VS VSS sg13_hv_nmos {{ fet(bias.leg_diode) }}
XRL VS VSS VSS {{ rppd(bias.bottom_resistor) }}

* start-up: the copy of the leg current lifts SU over a weak pull-down and turns the injector off
XRW SU VSS VSS rhigh w={{ "%g"|format(bias.pulldown.w) }}u l={{ "%g"|format(bias.pulldown.l) }}u b={{ bias.pulldown.b }}
XPI J SU VDD VDD sg13_hv_pmos {{ fet(bias.injector) }}
XRI J G1 VSS {{ rppd(bias.injector_resistor) }}
.ends bias
