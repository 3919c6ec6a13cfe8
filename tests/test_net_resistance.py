"""Tests of the net resistance script."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import net_resistance as netres  # noqa: E402


def gates(each=False):
    return [("g1", "G1", netres.PIN, netres.Select(netres.MOS, netres.GATE, each=each))]


def plates(each):
    return [("plates", "VSS", netres.PIN, netres.Select(netres.MIM, netres.PLATES, each=each))]


def test_ladder_with_gates_tied():
    print("ladder, both gates tied")
    netlist = netres.read_netlist(CASES / "netres_ladder.spice")
    [(name, value, _)] = netres.measure(netlist, gates())
    assert value == pytest.approx(1 + 2 / 3 + 0.125, rel=1e-9)


def test_ladder_worst_gate_alone():
    print("ladder, each gate alone")
    netlist = netres.read_netlist(CASES / "netres_ladder.spice")
    [(_, value, device)] = netres.measure(netlist, gates(each=True))
    assert value == pytest.approx(1 + 2 / 3 + 0.25, rel=1e-9)


def test_star_tied_plates():
    print("star, plates tied")
    netlist = netres.read_netlist(CASES / "netres_star.spice")
    [(_, value, _)] = netres.measure(netlist, plates(each=False))
    assert value == pytest.approx(0.5 + 1 / (1 / 3 + 1 / 5 + 1 / 3), rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_star_worst_plate_in_both_orders(reverse):
    print(f"star, worst plate, devices reversed: {reverse}")
    netlist = netres.read_netlist(CASES / "netres_star.spice")
    if reverse:
        netlist.devices.reverse()
    [(_, value, device)] = netres.measure(netlist, plates(each=True))
    assert value == pytest.approx(5.5, rel=1e-9)
    assert device == "X2"


def test_open_net_fails():
    print("open gate")
    netlist = netres.read_netlist(CASES / "netres_open.spice")
    with pytest.raises(netres.NetError, match="open"):
        netres.measure(netlist, gates())


def test_garbled_line_fails():
    print("wire without a value")
    with pytest.raises(netres.NetError, match="cannot read resistor"):
        netres.read_netlist(CASES / "netres_garbled.spice")


def test_missing_net_fails():
    print("path on a net that the netlist lacks")
    netlist = netres.read_netlist(CASES / "netres_ladder.spice")
    with pytest.raises(netres.NetError):
        netres.measure(netlist, [("d2", "D2", netres.PIN, netres.Select(netres.MOS, (0, 2)))])


@pytest.mark.parametrize("path", ["netres_missing.spice", "netres_star.spice"])
def test_command_fails_on_missing_file_or_partial_core(path):
    print(f"command on {path}")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "net_resistance.py"),
                             str(CASES / path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


def sense_paths():
    return [(name, net, origin, target) for name, net, origin, target in netres.PATHS
            if name.startswith(("vdd_pin", "refm", "repm", "rep_pin", "ref_pin"))]


def test_sense_resistors_in_series():
    print("sense resistors, joints found by their resistors")
    netlist = netres.read_netlist(CASES / "netres_sense.spice")
    values = {name: value for name, value, _ in netres.measure(netlist, sense_paths())}
    assert values == pytest.approx({"rep_pin_to_rrep": 0.25, "ref_pin_to_rref": 0.5,
                                    "vdd_pin_to_rref": 1.0, "vdd_pin_to_rrep": 2.0,
                                    "refm_rref_to_rref": 5.0, "repm_rrep_to_rrep": 7.0}, rel=1e-9)


def test_joint_without_its_resistor_fails():
    print("REF's second segment missing")
    netlist = netres.read_netlist(CASES / "netres_sense.spice")
    netlist.devices = [device for device in netlist.devices if device.name != "X2"]
    for path in sense_paths():
        if path[0] in ("refm_rref_to_rref", "vdd_pin_to_rref"):
            with pytest.raises(netres.NetError, match="0 nets join the resistors of vdd and ref"):
                netres.measure(netlist, [path])
