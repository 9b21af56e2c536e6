# ============================================================================
# test_headroom.py    device choice and log reading of the headroom bench
# ============================================================================

import os

import pytest

from measure import headroom

CASES = os.path.join(os.path.dirname(__file__), "cases", "headroom")


def cells():
    return headroom.read_cells(os.path.join(CASES, "cells.spice"))


def log(devices, supply=-9.1e-3, values=None):
    """An ngspice log of one run, every device at vds 0.4 V and vdsat 0.1 V
    unless values gives (vds, vdsat) by device name."""
    lines = ["Circuit: headroom", f"i(vsup) = {supply:e}"]
    for cell, device, _ in devices:
        vds, vdsat = (values or {}).get(device.name, (0.4, 0.1))
        lines.append(f"{headroom.vector(cell, device, 'vds')} = {vds:e}")
        lines.append(f"{headroom.vector(cell, device, 'vdss')} = {vdsat:e}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_cells_are_read_with_continuations_and_includes():
    found = cells()
    assert sorted(found) == ["bias", "gilbert", "if_buffer", "lna_core"]
    x1 = [device for device in found["lna_core"] if device.name == "x1"][0]
    assert (x1.model, x1.drain, x1.gate, x1.source, x1.bulk) == ("sg13_lv_nmos", "mid_p", "in_p", "deg_p", "vss")
    assert [device.name for device in found["bias"]] == ["x0", "x1", "x2"]


def test_covered_devices_and_roles():
    chosen = {(cell, device.name): what for cell, device, what in headroom.covered(cells())}
    assert chosen == {
        ("lna_core", "x0"): "cascode",
        ("lna_core", "x1"): "cs",
        ("gilbert", "x0"): "rf pair",
        ("gilbert", "x3"): "quad",
        ("if_buffer", "xmf_p"): "follower",
        ("if_buffer", "xms_p"): "sink",
        ("bias", "x0"): "mirror output (vb_buf)",
    }


def test_dummy_switch_and_diode_are_left_out():
    device = headroom.Device
    assert headroom.role("gilbert", device("x5", "sg13_lv_nmos", "vss", "vss", "vss", "vss")) is None
    assert headroom.role("gilbert", device("x9", "sg13_lv_nmos", "cs_p", "fast", "vss", "vss")) is None
    assert headroom.role("bias", device("x1", "sg13_lv_nmos", "vss", "vb_lna", "vb_lna", "vss")) is None
    assert headroom.role("bias", device("x2", "sg13_lv_nmos", "vb_lna", "enb", "vss", "vss")) is None


def test_missing_cell_fails():
    found = cells()
    del found["gilbert"]
    with pytest.raises(headroom.HeadroomError):
        headroom.covered(found)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError):
        headroom.read_cells(str(tmp_path / "none.spice"))


def test_vector_names_the_kit_device_inside_the_cell():
    device = headroom.Device("x14", "sg13_lv_pmos", "vdd", "pgate", "vcas", "vdd")
    assert headroom.vector("bias", device, "vdss") == "@n.xdut.xrx.xbias.x14.nsg13_lv_pmos[vdss]"


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def test_margins_known_answer():
    devices = headroom.covered(cells())
    supply, pairs = headroom.margins(log(devices, values={"x3": (0.314, 0.167)}), devices)
    assert supply == pytest.approx(9.1)
    names = [device.name for _, device, _ in devices]
    assert pairs[names.index("x3")] == pytest.approx((0.314, 0.167))
    assert pairs[names.index("xmf_p")] == pytest.approx((0.4, 0.1))


@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders(order):
    entries = [("quad", 0.314, 0.167), ("mirror", 0.278, 0.229), ("cs", 0.427, 0.131)][::order]
    label, vds, vdsat = headroom.least(entries)
    assert label == "mirror"
    assert 1e3 * (vds - vdsat) == pytest.approx(49.0)


def test_negative_margin_is_the_least():
    label, _, _ = headroom.least([("a", 0.30, 0.10), ("b", 0.20, 0.27)])
    assert label == "b"


def test_bias_that_never_started_gives_no_margin():
    devices = headroom.covered(cells())
    with pytest.raises(headroom.HeadroomError, match="not started"):
        headroom.margins(log(devices, supply=-2e-6), devices)


def test_missing_device_value_fails():
    devices = headroom.covered(cells())
    text = log(devices).replace(headroom.vector("bias", devices[-1][1], "vdss"), "@n.other[vdss]")
    with pytest.raises(headroom.HeadroomError, match="printed no"):
        headroom.margins(text, devices)


def test_garbled_value_fails():
    devices = headroom.covered(cells())
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(log(devices).replace("= 4.000000e-01", "= 4.0e-0x", 1), devices)


def test_missing_supply_fails():
    devices = headroom.covered(cells())
    with pytest.raises(headroom.HeadroomError):
        headroom.margins(log(devices).replace("i(vsup)", "i(vother)"), devices)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def state_logs():
    """Logs of the three LO states. The rf pair is least in the balanced
    state, at 56 mV."""
    logs = {}
    for state, name in headroom.STATE_NAMES.items():
        with open(os.path.join(CASES, f"state_{name}.log")) as handle:
            logs[state] = handle.read()
    return logs


def figure(lines):
    found = [line for line in lines if line.startswith("headroom_mv = ")]
    assert len(found) == 1
    return float(found[0].split("=")[1])


def test_report_known_answer():
    lines = headroom.report(headroom.covered(cells()), state_logs())
    assert figure(lines) == pytest.approx(56.0, abs=0.01)
    assert "least: gilbert x0 rf pair, lo state +0" in lines


def test_report_picks_a_static_state_when_it_is_lower():
    logs = state_logs()
    logs[-1] = logs[-1].replace("= 1.660000e-01", "= 3.200000e-01")
    lines = headroom.report(headroom.covered(cells()), logs)
    assert figure(lines) == pytest.approx(34.0, abs=0.01)
    assert "least: gilbert x3 quad, lo state -1" in lines


def test_report_needs_the_balanced_state():
    logs = state_logs()
    del logs[0]
    with pytest.raises(headroom.HeadroomError, match="state"):
        headroom.report(headroom.covered(cells()), logs)


def test_fast_start_copies_behind_a_switch_are_left_out():
    found = headroom.read_cells(os.path.join(CASES, "boost.spice"))
    switched = headroom.switched_nets(found["bias"])
    assert switched == {"slna_f", "smix_f"}
    roles = {device.name: headroom.role("bias", device, switched) for device in found["bias"]}
    assert roles == {"x0": "mirror output (vb_lna)", "x1": None, "x2": None,
                     "x3": None, "x4": None, "x5": "mirror output (vb_mix)", "x6": None}
