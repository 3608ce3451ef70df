import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("extract", os.path.join(HERE, "..", "layout", "extract.py"))
extract = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extract)

FINGER = "ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u"
EDGE = "ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.45u"


def test_parallel_fingers_become_one_device_with_m():
    body = [
        f"X1 d0 g0 vss vss sg13_hv_nmos {FINGER}",
        f"X2 vss g0 d0 vss sg13_hv_nmos {FINGER}",
        f"X3 d0 g0 vss vss sg13_hv_nmos {FINGER}",
        "C1 d0 vss 1f",
    ]
    merged = extract.merge(body)
    assert merged == [f"X1 d0 g0 vss vss sg13_hv_nmos {FINGER} m=3", "C1 d0 vss 1f"]


def test_unequal_junctions_are_not_swapped():
    # drain and source areas differ, so the two orientations are two devices
    for body in ([f"X1 d0 g0 vss vss sg13_hv_nmos {EDGE}", f"X2 vss g0 d0 vss sg13_hv_nmos {EDGE}"],
                 [f"X2 vss g0 d0 vss sg13_hv_nmos {EDGE}", f"X1 d0 g0 vss vss sg13_hv_nmos {EDGE}"]):
        merged = extract.merge(body)
        assert sorted(merged) == sorted(body)


def test_other_sizes_stay_apart():
    body = [f"X1 d0 g0 vss vss sg13_hv_nmos {FINGER}", f"X2 d0 g0 vss vss sg13_hv_nmos {EDGE}",
            f"X3 d0 g0 vss vss sg13_hv_nmos {FINGER}"]
    merged = extract.merge(body)
    assert merged == [f"X1 d0 g0 vss vss sg13_hv_nmos {FINGER} m=2", body[1]]


def test_sense_replica_fingers_stay_apart():
    body = [f"X1 dr gbus vss vss sg13_hv_nmos {FINGER}", f"X2 dr gbus vss vss sg13_hv_nmos {FINGER}"]
    assert extract.merge(body) == body


def test_shorted_dummy_is_dropped_and_resistors_kept():
    body = [f"X1 vss vss vss vss sg13_hv_nmos {FINGER}", "X2 a b vss rppd l=40u w=0.5u",
            "X3 a vss cap_cmim l=30u w=30u"]
    assert extract.merge(body) == body[1:]


def test_mos_line_missing_a_net_fails():
    with pytest.raises(SystemExit):
        extract.merge([f"X1 d0 g0 vss sg13_hv_nmos {FINGER}"])


def test_capacitors_take_one_order_whatever_magic_wrote():
    device = f"X1 d0 g0 vss vss sg13_hv_nmos {FINGER}"
    first = ["C0 d0 vss 1.5f", device, "C1 g0 d0 0.2f", "C2_0 a_1# vss 0.1f **FLOATING"]
    second = ["C7 vss a_1# 0.1f **FLOATING", "C3 d0 g0 0.2f", device, "C5 vss d0 1.5f"]
    expected = [device, "C0 a_1# vss 0.1f **FLOATING", "C1 d0 g0 0.2f", "C2 d0 vss 1.5f"]
    assert extract.order_capacitors(first) == expected
    assert extract.order_capacitors(second) == expected
