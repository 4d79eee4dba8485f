* clock: switch gates of the clock cell commutating at fchop from a CLK at twice fchop, then held with EN low

Xclock CLK EN SWA SWB VDDL VDD VSS clock

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}
Vss VSS 0 0

* gate load: two steering switches per gate with drain and source at the switch source level, and the wiring
Vsource SOURCE 0 0.8
XA1 SOURCE SWA SOURCE VSS sg13_hv_nmos w=10u l=0.45u ng=2
XA2 SOURCE SWA SOURCE VSS sg13_hv_nmos w=10u l=0.45u ng=2
XB1 SOURCE SWB SOURCE VSS sg13_hv_nmos w=10u l=0.45u ng=2
XB2 SOURCE SWB SOURCE VSS sg13_hv_nmos w=10u l=0.45u ng=2
Cwa SWA VSS 20f
Cwb SWB VSS 20f

* CLK rises at the start of every period; EN stays high for the settling and measured periods and falls a quarter
* period after the last of them, well after its commutation
.param period={1/(2*fchop)} edge=100p settle=2 periods=8 held=3
.param t_enable={(settle + periods + 0.25) * period} t_stop={(settle + periods + held + 0.25) * period}
Vclk CLK 0 PULSE(0 {vddl} 0 {edge} {edge} {period/2 - edge} {period})
Ven EN 0 PWL(0 {vddl} {t_enable} {vddl} {t_enable + edge} 0)

* one OpenMP thread, and Sparse 1.3, where KLU stopped a run (doc/core.rst, "Solver")
.option num_threads=1
.csparam t_stop={t_stop}

.control
* the figures come from scadiv.clock_figures, which reads clock.data; trtol 1 resolves the edges, so that steps of up
* to 1 ns between them left the overlap at typical within 2.1 ps of steps of at most 10 ps, in a sixteenth of the time
* that steps of at most 50 ps took
option trtol=1
tran 10p $&t_stop 0 1n
let ivddl = -i(vddl)
let ivdd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata clock.data v(clk) v(en) v(swa) v(swb) ivddl ivdd
.endc

.end
