* clock of the divider, written by scadiv build from {{ source }}; do not edit
{% macro fet(device) %}w={{ width(device) }}u l={{ "%g"|format(device.l) }}u ng={{ device.ng }}{% endmacro %}

.subckt clock CLK EN SWA SWB VDDL VDD VSS
* clock buffers and reset
XCBN CLKB CLK VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XCBP CLKB CLK VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XCIN CLKI CLKB VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XCIP CLKI CLKB VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XRIN RST EN VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XRIP RST EN VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}

* master latch, open while CLK is low; reset forces M2 low
XMIN M1 CLKB QB VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XMIP M1 CLKI QB VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XMAN M2 M1 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XMBN M2 RST VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XMAP MS M1 VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XMBP M2 RST MS VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XMFN MF M2 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XMFP MF M2 VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XMKN M1 CLKI MF VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XMKP M1 CLKB MF VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}

* slave latch, open while CLK is high; EN low forces Q high
XSIN S1 CLKI M2 VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XSIP S1 CLKB M2 VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XSAN Q S1 SN VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XSBN SN EN VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XSAP Q S1 VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XSBP Q EN VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XSFN QB Q VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XSFP QB Q VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XSKN S1 CLKB QB VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XSKP S1 CLKI QB VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}

* non-overlap
XP1AN PH1 QB VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XP1BN PH1 PH2 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XP1AP P1S QB VDDL VDDL sg13_lv_pmos {{ fet(clock.phase_pmos) }}
XP1BP PH1 PH2 P1S VDDL sg13_lv_pmos {{ fet(clock.phase_pmos) }}
XP2AN PH2 Q VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XP2BN PH2 PH1 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XP2AP P2S Q VDDL VDDL sg13_lv_pmos {{ fet(clock.phase_pmos) }}
XP2BP PH2 PH1 P2S VDDL sg13_lv_pmos {{ fet(clock.phase_pmos) }}
XI1N PH1B PH1 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XI1P PH1B PH1 VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}
XI2N PH2B PH2 VSS VSS sg13_lv_nmos {{ fet(clock.logic_nmos) }}
XI2P PH2B PH2 VDDL VDDL sg13_lv_pmos {{ fet(clock.logic_pmos) }}

* level shifters
XL1AN H1B PH1 VSS VSS sg13_hv_nmos {{ fet(clock.shifter_pulldown) }}
XL1BN H1 PH1B VSS VSS sg13_hv_nmos {{ fet(clock.shifter_pulldown) }}
XL1AP H1B H1 VDD VDD sg13_hv_pmos {{ fet(clock.shifter_load) }}
XL1BP H1 H1B VDD VDD sg13_hv_pmos {{ fet(clock.shifter_load) }}
XL2AN H2B PH2 VSS VSS sg13_hv_nmos {{ fet(clock.shifter_pulldown) }}
XL2BN H2 PH2B VSS VSS sg13_hv_nmos {{ fet(clock.shifter_pulldown) }}
XL2AP H2B H2 VDD VDD sg13_hv_pmos {{ fet(clock.shifter_load) }}
XL2BP H2 H2B VDD VDD sg13_hv_pmos {{ fet(clock.shifter_load) }}

* overlap latch: a shifter's H1B or H2B falls early and rises late, so the rising one flips the latch and the
* overlap is the delay of one latch NOR whatever the skew of the shifters
XKAN LB H1B VSS VSS sg13_hv_nmos {{ fet(clock.latch_nmos) }}
XKBN LB LA VSS VSS sg13_hv_nmos {{ fet(clock.latch_nmos) }}
XKAP KB H1B VDD VDD sg13_hv_pmos {{ fet(clock.latch_pmos) }}
XKBP LB LA KB VDD sg13_hv_pmos {{ fet(clock.latch_pmos) }}
XKCN LA H2B VSS VSS sg13_hv_nmos {{ fet(clock.latch_nmos) }}
XKDN LA LB VSS VSS sg13_hv_nmos {{ fet(clock.latch_nmos) }}
XKCP KA H2B VDD VDD sg13_hv_pmos {{ fet(clock.latch_pmos) }}
XKDP LA LB KA VDD sg13_hv_pmos {{ fet(clock.latch_pmos) }}

* drivers
XDAN SWA LA VSS VSS sg13_hv_nmos {{ fet(clock.driver_nmos) }}
XDAP SWA LA VDD VDD sg13_hv_pmos {{ fet(clock.driver_pmos) }}
XDBN SWB LB VSS VSS sg13_hv_nmos {{ fet(clock.driver_nmos) }}
XDBP SWB LB VDD VDD sg13_hv_pmos {{ fet(clock.driver_pmos) }}
.ends clock
