import re

import pytest

from scadiv import sizing, spice


def fet(device):
    return f"w={device.width:g}u l={device.l:g}u ng={device.ng}"


def deck():
    """A switch driver of the clock with the bench's load: its delays, the on-currents of its two devices at VGS = VDD
    with VDS at VDD and at VDD/2, and the charge that its load and its own drains take from 0 to VDD."""
    clock = sizing.BINDING_CLOCK
    models = spice.kit_folder() / "models" / "cornerMOShv.lib"
    nmos, pmos = fet(clock.driver_nmos), fet(clock.driver_pmos)
    switch = "sg13_hv_nmos w=10u l=0.45u ng=2"
    return f"""* clock driver delay against a hand estimate
.lib "{models}" mos_tt
.temp 27
.param vdd=3.3
Vdd VDD 0 {{vdd}}
Vsource SOURCE 0 0.8
Vin IN 0 PWL(0 0 1n 0 1.02n {{vdd}} 6n {{vdd}} 6.02n 0)
XN OUT IN 0 0 sg13_hv_nmos {nmos}
XP OUT IN VDD VDD sg13_hv_pmos {pmos}
XA1 SOURCE OUT SOURCE 0 {switch}
XA2 SOURCE OUT SOURCE 0 {switch}
Cw OUT 0 20f

VgN GN 0 {{vdd}}
VdN DN 0 {{vdd}}
XN1 DN GN 0 0 sg13_hv_nmos {nmos}
VdNh DNH 0 {{vdd/2}}
XN2 DNH GN 0 0 sg13_hv_nmos {nmos}
VgP GP 0 0
VdP DP 0 0
XP1 DP GP VDD VDD sg13_hv_pmos {pmos}
VdPh DPH 0 {{vdd/2}}
XP2 DPH GP VDD VDD sg13_hv_pmos {pmos}

Vramp LOAD 0 PWL(0 0 100n {{vdd}})
XB1 SOURCE LOAD SOURCE 0 {switch}
XB2 SOURCE LOAD SOURCE 0 {switch}
Cv LOAD 0 20f
XNoff LOAD 0 0 0 sg13_hv_nmos {nmos}
XPoff LOAD VDD VDD VDD sg13_hv_pmos {pmos}

.control
tran 1p 11n
meas tran tphl trig v(in) val=1.65 rise=1 targ v(out) val=1.65 fall=1
meas tran tplh trig v(in) val=1.65 fall=1 targ v(out) val=1.65 rise=1
let simulated = tphl + tplh
tran 0.1n 100n
meas tran charge integ i(vramp) from=0 to=100n
let load = abs(charge) / 3.3
op
let down = (abs(i(vdn)) + abs(i(vdnh))) / 2
let up = (abs(i(vdp)) + abs(i(vdph))) / 2
let hand = tran2.load * 1.65 / down + tran2.load * 1.65 / up
print tran1.simulated hand tran2.load
.endc
.end
"""


def value(output, name):
    found = re.findall(rf"^(?:\S+\.)?{name}\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def test_driver_delay_against_a_hand_estimate(tmp_path):
    """Each edge is C (VDD/2) / I, with C the charge that the load and the driver's drains take from 0 to VDD over VDD,
    and I the mean of the on-current at VDS = VDD and VDD/2. The estimate does not tell the two edges apart (it puts
    the rise slower, the simulation the fall), so their sum is compared, within 30 %, which a factor of 2 in either
    would leave."""
    run = spice.run(tmp_path / "delay", deck(), 300)
    assert not run.failed, run.output[-2000:]
    simulated, hand = value(run.output, "simulated"), value(run.output, "hand")
    print(f"driver delays: simulated {simulated * 1e12:.1f} ps, hand estimate {hand * 1e12:.1f} ps, "
          f"load {value(run.output, 'load') * 1e15:.1f} fF")
    assert simulated / hand == pytest.approx(1.0, abs=0.3)


def shifter_deck():
    """One level shifter of the clock with the latch inputs on H1B: the fall of H1B after PH1 rises, the pull-down's
    current at VGS = VDDL with VDS at VDD and VDD/2, the load's at VGS = VDD with VDS near 0 and at VDD/2, and the
    charge that H1B takes from 0 to VDD."""
    clock = sizing.BINDING_CLOCK
    models = spice.kit_folder() / "models" / "cornerMOShv.lib"
    down, load = fet(clock.shifter_pulldown), fet(clock.shifter_load)
    latch_n, latch_p = fet(clock.latch_nmos), fet(clock.latch_pmos)
    return f"""* clock shifter delay against a hand estimate
.lib "{models}" mos_tt
.temp 27
.param vdd=3.3 vddl=1.2
Vdd VDD 0 {{vdd}}
Vin PH1 0 PWL(0 0 1n 0 1.02n {{vddl}} 20n {{vddl}})
Vinb PH1B 0 PWL(0 {{vddl}} 1n {{vddl}} 1.02n 0 20n 0)
XL1AN H1B PH1 0 0 sg13_hv_nmos {down}
XL1BN H1 PH1B 0 0 sg13_hv_nmos {down}
XL1AP H1B H1 VDD VDD sg13_hv_pmos {load}
XL1BP H1 H1B VDD VDD sg13_hv_pmos {load}
XKAN LB H1B 0 0 sg13_hv_nmos {latch_n}
XKAP KB H1B VDD VDD sg13_hv_pmos {latch_p}
Vlb LB 0 0
Vkb KB 0 {{vdd}}

VgN GN 0 {{vddl}}
VdN DN 0 {{vdd}}
XN1 DN GN 0 0 sg13_hv_nmos {down}
VdNh DNH 0 {{vdd/2}}
XN2 DNH GN 0 0 sg13_hv_nmos {down}
VgP GP 0 0
VdP DP 0 {{vdd - 0.01}}
XP1 DP GP VDD VDD sg13_hv_pmos {load}
VdPh DPH 0 {{vdd/2}}
XP2 DPH GP VDD VDD sg13_hv_pmos {load}

Vramp NODE 0 PWL(0 0 100n {{vdd}})
XC1 NODE 0 0 0 sg13_hv_nmos {down}
XC2 NODE VDD VDD VDD sg13_hv_pmos {load}
XC3 0 NODE VDD VDD sg13_hv_pmos {load}
XC4 0 NODE 0 0 sg13_hv_nmos {latch_n}
XC5 VDD NODE VDD VDD sg13_hv_pmos {latch_p}

.control
tran 1p 15n
meas tran fall trig v(ph1) val=0.6 rise=1 targ v(h1b) val=1.65 fall=1
let simulated = fall
tran 0.1n 100n
meas tran charge integ i(vramp) from=0 to=100n
let node = abs(charge) / 3.3
op
let down = (abs(i(vdn)) + abs(i(vdnh))) / 2
let up = (abs(i(vdp)) + abs(i(vdph))) / 2
let hand = tran2.node * 1.65 / (down - up)
print tran1.simulated hand tran2.node
.endc
.end
"""


def test_shifter_fall_against_a_hand_estimate(tmp_path):
    """H1B falls through VDD/2 in C (VDD/2) / (I_down - I_up): C from the node's charge, I_down the pull-down's mean
    on-current at VGS = VDDL, I_up the load's mean current at VGS = VDD, both at VDS of VDD and VDD/2. Within 30 %, so
    that a factor of 2 in either shows."""
    run = spice.run(tmp_path / "shifter", shifter_deck(), 300)
    assert not run.failed, run.output[-2000:]
    simulated, hand = value(run.output, "simulated"), value(run.output, "hand")
    print(f"shifter fall: simulated {simulated * 1e12:.1f} ps, hand estimate {hand * 1e12:.1f} ps, "
          f"node {value(run.output, 'node') * 1e15:.1f} fF")
    assert simulated / hand == pytest.approx(1.0, abs=0.3)
