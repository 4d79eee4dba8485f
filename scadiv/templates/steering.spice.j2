* steering of the divider, written by scadiv build from {{ source }}; do not edit

.subckt steering CA CB SWA SWB G1 G2 OUT3 OUT4 VSS
* switches: SWA takes A to OUT3 and B to OUT4, SWB the other way round
XSA3 S3 SWA CA VSS sg13_hv_nmos w={{ width(switch) }}u l={{ "%g"|format(switch.l) }}u ng={{ switch.ng }}
XSB4 S4 SWA CB VSS sg13_hv_nmos w={{ width(switch) }}u l={{ "%g"|format(switch.l) }}u ng={{ switch.ng }}
XSA4 S4 SWB CA VSS sg13_hv_nmos w={{ width(switch) }}u l={{ "%g"|format(switch.l) }}u ng={{ switch.ng }}
XSB3 S3 SWB CB VSS sg13_hv_nmos w={{ width(switch) }}u l={{ "%g"|format(switch.l) }}u ng={{ switch.ng }}

* stacked cascodes
XL3 M3 G1 S3 VSS sg13_hv_nmos w={{ width(lower) }}u l={{ "%g"|format(lower.l) }}u ng={{ lower.ng }}
XL4 M4 G1 S4 VSS sg13_hv_nmos w={{ width(lower) }}u l={{ "%g"|format(lower.l) }}u ng={{ lower.ng }}
XU3 OUT3 G2 M3 VSS sg13_hv_nmos w={{ width(upper) }}u l={{ "%g"|format(upper.l) }}u ng={{ upper.ng }}
XU4 OUT4 G2 M4 VSS sg13_hv_nmos w={{ width(upper) }}u l={{ "%g"|format(upper.l) }}u ng={{ upper.ng }}
.ends steering
