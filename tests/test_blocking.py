import pytest

from avers import blocking
from avers.blocking import BlockingError
from avers.discover import PathState, StateGroups
from avers.topology import SupplyPath, Transistor

SUPPLY = 1.8
LIMIT = 0.1 * SUPPLY

# nand2_1 as discovery gives it: P1 and P2 in parallel, N1 over N2 in series
NAND = {
    "P1": Transistor("P1", "pmos", "A", ("VPWR", "Y"), ("X0",)),
    "P2": Transistor("P2", "pmos", "B", ("VPWR", "Y"), ("X1",)),
    "N1": Transistor("N1", "nmos", "A", ("Y", "stack"), ("X3",)),
    "N2": Transistor("N2", "nmos", "B", ("VGND", "stack"), ("X2",)),
}
PATH = SupplyPath("VPWR", "VGND", ("P1", "N1", "N2"))
OTHER_PATH = SupplyPath("VPWR", "VGND", ("P2", "N1", "N2"))


def voltages(**changes):
    base = {"VPWR": SUPPLY, "VGND": 0.0, "A": 0.0, "B": 0.0, "Y": SUPPLY, "stack": 0.05}
    base.update(changes)
    return base


def check(off, values, path=PATH, transistors=NAND):
    return blocking.check_path(PathState(path, off), transistors, values, "nand2_1 state test")


# MEASURED STATES

def test_state_00_lower_nmos_holds_only_the_stack_node():
    figure = check(("N1", "N2"), voltages(stack=0.0476))
    assert figure.share == pytest.approx(1.0)
    devices = {device.name: device for device in figure.devices}
    assert devices["N2"].vds == pytest.approx(0.0476)
    assert devices["N1"].vds == pytest.approx(1.7524)
    assert figure.held_followers == 0


def test_state_10_counts_the_follower_above_the_off_nmos():
    # ngspice at tt: the stack node sits at 1.502 V, so N2 alone holds 83% of the rail
    figure = check(("P1", "N2"), voltages(A=SUPPLY, stack=1.5017))
    assert figure.held_off / SUPPLY == pytest.approx(0.834, abs=0.001)
    assert figure.held_followers == pytest.approx(0.2983)
    assert [device.name for device in figure.devices if device.follower] == ["N1"]
    assert figure.share == pytest.approx(1.0)


def test_isobufsrc_4_sleep_state_counts_the_pmos_follower():
    # isobufsrc_4 A&SLEEP at tt: P2 (SLEEP) is OFF, P3 follows a_27_297# down to 0.389 V
    transistors = {
        "P2": Transistor("P2", "pmos", "SLEEP", ("VPWR", "a_27_297#"), ("X2",)),
        "P3": Transistor("P3", "pmos", "a_419_21#", ("X", "a_27_297#"), ("X0",)),
        "N2": Transistor("N2", "nmos", "SLEEP", ("VGND", "X"), ("X1",)),
    }
    path = SupplyPath("VPWR", "VGND", ("P2", "P3", "N2"))
    values = {"VPWR": SUPPLY, "VGND": 0.0, "SLEEP": SUPPLY, "a_419_21#": 0.0, "a_27_297#": 0.3887, "X": 0.0}
    figure = check(("P2",), values, path, transistors)
    assert figure.held_off / SUPPLY == pytest.approx(0.784, abs=0.001)
    assert figure.share == pytest.approx(1.0)


# LIMITS

@pytest.mark.parametrize("gate, passes", [(LIMIT - 0.001, True), (LIMIT + 0.001, False)])
def test_off_nmos_gate_drive_at_a_tenth_of_the_supply(gate, passes):
    values = voltages(B=gate, stack=0.0)
    if passes:
        check(("N1", "N2"), values)
    else:
        with pytest.raises(BlockingError, match="N2 is OFF by discovery, and its gate drive is 0.181 V"):
            check(("N1", "N2"), values)


@pytest.mark.parametrize("gate, passes", [(SUPPLY - LIMIT + 0.001, True), (SUPPLY - LIMIT - 0.001, False)])
def test_off_pmos_gate_drive_at_a_tenth_of_the_supply(gate, passes):
    values = voltages(A=gate, B=SUPPLY, Y=0.0, stack=0.0)
    if passes:
        check(("P1",), values)
    else:
        with pytest.raises(BlockingError, match="P1 is OFF by discovery"):
            check(("P1",), values)


@pytest.mark.parametrize("gate, passes", [(SUPPLY - LIMIT + 0.001, True), (SUPPLY - LIMIT - 0.001, False)])
def test_on_nmos_gate_within_a_tenth_of_the_supply(gate, passes):
    values = voltages(A=gate, B=SUPPLY, Y=0.0, stack=0.0)
    if passes:
        check(("P2",), values, path=OTHER_PATH)
    else:
        with pytest.raises(BlockingError, match="N1 is ON by discovery, and its gate A is at 1.619 V"):
            check(("P2",), values, path=OTHER_PATH)


@pytest.mark.parametrize("gate, passes", [(LIMIT - 0.001, True), (LIMIT + 0.001, False)])
def test_on_pmos_gate_within_a_tenth_of_the_supply(gate, passes):
    values = voltages(A=gate, stack=0.0476)
    if passes:
        check(("N1", "N2"), values)
    else:
        with pytest.raises(BlockingError, match="P1 is ON by discovery"):
            check(("N1", "N2"), values)


@pytest.mark.parametrize("stack, passes", [(0.901, True), (0.899, False)])
def test_follower_below_half_the_supply_of_gate_drive(stack, passes):
    # N1's gate drive is 1.8 V less the stack node, so it follows only while the node is above 0.9 V
    values = voltages(A=SUPPLY, stack=stack)
    if passes:
        assert check(("P1", "N2"), values).share == pytest.approx(1.0)
    else:
        with pytest.raises(BlockingError, match=r"the followers 0 V, 49\.9% of the 1\.8 V rail, under 90%"):
            check(("P1", "N2"), values)


@pytest.mark.parametrize("output, passes", [(0.179, True), (0.181, False)])
def test_held_share_at_nine_tenths_of_the_rail(output, passes):
    # P1 OFF over two ON NMOS with full gate drive, which hold the rest of the rail and do not count
    values = voltages(A=SUPPLY, B=SUPPLY, Y=output, stack=output / 2)
    if passes:
        assert check(("P1",), values).share == pytest.approx((SUPPLY - output) / SUPPLY)
    else:
        with pytest.raises(BlockingError, match=r"89\.9% of the 1\.8 V rail, under 90%"):
            check(("P1",), values)


# ORDER

@pytest.mark.parametrize("channel", [("Y", "stack"), ("stack", "Y")])
def test_lower_channel_net_in_either_order(channel):
    transistors = dict(NAND, N1=Transistor("N1", "nmos", "A", channel, ("X3",)))
    figure = check(("P1", "N2"), voltages(A=SUPPLY, stack=1.5017), transistors=transistors)
    n1 = next(device for device in figure.devices if device.name == "N1")
    assert n1.gate_drive == pytest.approx(0.2983)
    assert n1.vds == pytest.approx(0.2983)


@pytest.mark.parametrize("channel", [("VPWR", "Y"), ("Y", "VPWR")])
def test_higher_channel_net_in_either_order(channel):
    transistors = dict(NAND, P1=Transistor("P1", "pmos", "A", channel, ("X0",)))
    figure = check(("P1",), voltages(A=SUPPLY - 0.05, B=SUPPLY, Y=0.0, stack=0.0), transistors=transistors)
    assert figure.devices[0].gate_drive == pytest.approx(0.05)
    assert figure.devices[0].vds == pytest.approx(SUPPLY)


def _figure(share):
    return blocking.PathFigure(("VPWR", "P1", "VGND"), SUPPLY, share * SUPPLY, 0.0, ())


@pytest.mark.parametrize("shares, least", [((0.95, 0.99), 0), ((0.99, 0.95), 1), ((0.97, 0.97), 0)])
def test_least_held_path_in_either_order(shares, least):
    figures = [_figure(share) for share in shares]
    assert blocking.least_held(figures) is figures[least]


def test_least_held_of_nothing():
    with pytest.raises(BlockingError):
        blocking.least_held([])


def test_state_checks_every_path():
    groups = StateGroups({"A": 0, "B": 0}, [PathState(PATH, ("N1", "N2")),
                                            PathState(OTHER_PATH, ("N1", "N2"))],
                         [("N1",), ("N2",)])
    figures = blocking.check_state(groups, NAND, voltages(), "nand2_1 state !A&!B")
    assert [figure.name for figure in figures] == ["VPWR P1 N1 N2 VGND", "VPWR P2 N1 N2 VGND"]
    with pytest.raises(BlockingError, match="no supply-to-ground path"):
        blocking.check_state(StateGroups({"A": 0}, [], []), NAND, voltages(), "nand2_1 state !A")


# MISSING OR GARBLED INPUT

def test_missing_net_voltage():
    values = voltages()
    del values["stack"]
    with pytest.raises(BlockingError, match=r"path VPWR P1 N1 N2 VGND: the operating point gives no voltage of net stack"):
        check(("N1", "N2"), values)


@pytest.mark.parametrize("value", [float("nan"), None, "0.05", True])
def test_unusable_net_voltage(value):
    with pytest.raises(BlockingError, match="no voltage of net stack"):
        check(("N1", "N2"), voltages(stack=value))


def test_transistor_unknown_to_the_cell():
    with pytest.raises(BlockingError, match="transistor N3 is not in the cell"):
        check(("N3",), voltages(), path=SupplyPath("VPWR", "VGND", ("P1", "N3")))


def test_rails_at_one_voltage():
    with pytest.raises(BlockingError, match="VPWR and VGND are both at 0 V"):
        check(("N1", "N2"), voltages(VPWR=0.0))


def test_net_voltages_from_a_line():
    line = {"step": "3", "n_0": "1.8", "n_1": "-1.2E-09", "n_2": "0.0476"}
    assert blocking.net_voltages(line, ["VPWR", "a_27_297#", "stack"]) == {
        "VPWR": 1.8, "a_27_297#": -1.2e-9, "stack": 0.0476}


@pytest.mark.parametrize("line, message", [
    ({"step": "3", "n_0": "1.8"}, r"step 3: no readable voltage of net stack \(n_1\)"),
    ({"step": "3", "n_0": "1.8", "n_1": "garbled"}, r"step 3: no readable voltage of net stack \(n_1\)"),
    ({"step": "3", "n_0": "1.8", "n_1": "nan"}, r"step 3: net stack \(n_1\) is at nan V"),
])
def test_net_voltages_from_a_damaged_line(line, message):
    with pytest.raises(BlockingError, match=message):
        blocking.net_voltages(line, ["VPWR", "stack"])
