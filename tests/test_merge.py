import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_parallel", Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

HEADER = ["* extracted", ".subckt cell d g s vss"]
FOOTER = ["C0 d vss 1e-15", ".ends cell"]


def devices(lines):
    return [dict(word.split("=") for word in line.split()[6:]) | {"nets": line.split()[1:5]} for line in lines if line.startswith("X")]


def test_swapped_fingers_join_with_summed_junctions():
    lines = HEADER + ["X0 d g s vss sg13_hv_nmos ad=1p pd=10u as=2p ps=12u w=8u l=1u",
                      "X1 s g d vss sg13_hv_nmos ad=3p pd=14u as=1p ps=10u w=8u l=1u"] + FOOTER
    merged = merge_parallel.merge(lines)
    [device] = devices(merged)
    assert device["nets"] == ["d", "g", "s", "vss"]
    assert device["ng"] == "2" and float(device["w"]) == pytest.approx(16e-6)
    assert float(device["ad"]) == pytest.approx(2e-12) and float(device["as"]) == pytest.approx(5e-12)
    assert float(device["pd"]) == pytest.approx(20e-6) and float(device["ps"]) == pytest.approx(26e-6)
    assert merged[-2:] == FOOTER


def test_unequal_fingers_stay_apart():
    lines = HEADER + ["X0 d g s vss sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=8u l=1u",
                      "X1 d g s vss sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=4u l=1u"] + FOOTER
    assert len(devices(merge_parallel.merge(lines))) == 2


@pytest.mark.parametrize("line, message", [
    ("X0 d g s vss sg13_hv_nmos ad=1p pd=10u ps=10u w=8u l=1u", "missing"),
    ("X0 d g s vss sg13_hv_nmos ad=1p pd=10u as=0 ps=0 w=8u l=1u", "zero junction"),
    ("X0 d g s vss sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=8u l=1u ng=2", "multi-finger"),
    ("X0 d g s vss sg13_hv_nmos ad=1x pd=10u as=1p ps=10u w=8u l=1u", "not a number"),
])
def test_bad_devices_fail(line, message):
    with pytest.raises(ValueError, match=message):
        merge_parallel.merge(HEADER + [line] + FOOTER)


def test_shorted_dummy_may_have_no_source_junction():
    lines = HEADER + ["X0 vss vss vss vss sg13_hv_nmos ad=2p pd=16u as=0 ps=0 w=8u l=1u"] + FOOTER
    assert len(devices(merge_parallel.merge(lines))) == 1


def test_resistors_and_capacitors_pass_unmerged():
    lines = HEADER + ["X0 a b vss rppd w=4u l=0.6u", "X1 a b vss rppd w=4u l=0.6u", "X2 d s cap_cmim w=10u l=10u"] + FOOTER
    merged = merge_parallel.merge(lines)
    assert merged[2:5] == lines[2:5] and merged[-2:] == FOOTER


def test_transistor_with_a_missing_terminal_fails():
    with pytest.raises(ValueError, match="four terminals"):
        merge_parallel.merge(HEADER + ["X0 d g s sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=8u l=1u"] + FOOTER)


def test_charge_dummy_junctions_split_between_its_sides():
    lines = HEADER + ["X0 n g n n sg13_hv_pmos ad=4p pd=20u as=0 ps=0 w=8u l=1u",
                      "X1 n g n n sg13_hv_pmos ad=2p pd=12u as=0 ps=0 w=8u l=1u"] + FOOTER
    [device] = devices(merge_parallel.merge(lines))
    assert float(device["ad"]) == pytest.approx(3e-12) and float(device["as"]) == pytest.approx(3e-12)
    assert float(device["pd"]) == pytest.approx(16e-6) and float(device["ps"]) == pytest.approx(16e-6)
