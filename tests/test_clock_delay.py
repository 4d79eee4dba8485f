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
