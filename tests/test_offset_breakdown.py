"""Netlist rewrite and sigma of the offset breakdown"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import offset_breakdown as breakdown  # noqa: E402

CASE = ROOT / "tests" / "cases" / "breakdown_netlist.spice"


def instance(text, name):
    """One instance with its continuation lines, as a single line."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return " ".join(line.lstrip("+") for line in lines[start:end])


def test_devices_outside_the_block_lose_mismatch():
    print("mismatch kept in mirror_pair, switched off in bias")
    text = breakdown.switch_off_mismatch(breakdown.read_netlist(CASE), keep=["mirror_pair"])
    for name in ("XDIODE", "XCOPY"):
        assert "mm_ok" not in instance(text, name)
    for name in ("XLOAD", "XRES", "XCAP"):
        assert instance(text, name).endswith(" mm_ok=0"), instance(text, name)
    assert "mm_ok" not in instance(text, "XPAIR")
    assert "mm_ok" not in instance(text, "CWIRE")
    assert text.count("mm_ok=0") == 3


def test_other_block_in_both_orders():
    print("mismatch kept in bias, switched off in mirror_pair, the continuation line included")
    text = breakdown.switch_off_mismatch(breakdown.read_netlist(CASE), keep=["bias"])
    assert instance(text, "XDIODE").endswith(" mm_ok=0")
    assert instance(text, "XCOPY").endswith("ng=1 m=1 mm_ok=0")
    assert text.splitlines()[3] == "XCOPY VDD IN OUT VDD sg13_lv_pmos w=4.2u l=1.8u"
    for name in ("XLOAD", "XRES", "XCAP"):
        assert "mm_ok" not in instance(text, name)
    assert text.count("mm_ok=0") == 2


def test_missing_netlist_fails(tmp_path):
    print("a missing netlist stops the breakdown")
    with pytest.raises(breakdown.BreakdownError, match="missing"):
        breakdown.read_netlist(tmp_path / "absent.spice")


def test_unknown_kit_device_fails():
    print("a kit device with no known switch stops the breakdown")
    text = CASE.read_text().replace("rppd w=0.5e-6", "rhigh w=0.5e-6")
    with pytest.raises(breakdown.BreakdownError, match="rhigh"):
        breakdown.switch_off_mismatch(text, keep=["bias"])


def test_unknown_subcircuit_fails():
    print("an instance of a subcircuit defined nowhere stops the breakdown")
    text = CASE.read_text().replace("OUT2 mirror_pair", "OUT2 mirror_triple")
    with pytest.raises(breakdown.BreakdownError, match="mirror_triple"):
        breakdown.switch_off_mismatch(text, keep=["bias"])


def test_sigma_of_samples(tmp_path):
    print("sigma of four known samples, and a sample missing")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      + "".join(f"offset_mirrors,tt sample {n},{value},uA,extracted\n"
                                for n, value in enumerate([0.1, -0.2, 0.3, 0.0]))
                      + "offset_clamps,tt sample 0,5.0,uA,extracted\n")
    found = breakdown.sample_values(values, "offset_mirrors", 4)
    assert found == [0.1, -0.2, 0.3, 0.0]
    mean, sigma = breakdown.sigma(found)
    assert mean == pytest.approx(0.05)
    assert sigma == pytest.approx(0.2081666, rel=1e-6)
    with pytest.raises(breakdown.BreakdownError, match="4 values of offset_mirrors against 3 samples"):
        breakdown.sample_values(values, "offset_mirrors", 3)


def test_garbled_values_fail(tmp_path):
    print("an unreadable value or a missing file stops the breakdown")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\noffset_mirrors,tt sample 0,n/a,uA,extracted\n")
    with pytest.raises(breakdown.BreakdownError, match="unreadable"):
        breakdown.sample_values(values, "offset_mirrors", 1)
    with pytest.raises(breakdown.BreakdownError, match="missing"):
        breakdown.sample_values(tmp_path / "absent.csv", "offset_mirrors", 1)


@pytest.mark.parametrize("block, select_switched", [("select", False), ("mirrors", True)])
def test_block_copies(tmp_path, block, select_switched):
    print(f"copies for {block}: the select devices switched off: {select_switched}")
    sources = {cell: CASE for cell in breakdown.LIBRARY}
    bench = breakdown.copy_bench(tmp_path / "bench")
    folder = tmp_path / block
    config = breakdown.write_block(block, folder, sources, breakdown.os.environ.get("PDK_ROOT", "/opt/pdk"), 12,
                                   bench)
    array = (folder / "array.spice").read_text()
    assert instance(array, "XSELECT").endswith(" mm_ok=0") == select_switched
    assert "sg13g2_and2_1" not in array
    assert array.count(breakdown.QUIET_DRIVER) == 20
    driver = array[array.index(f".subckt {breakdown.QUIET_DRIVER}"):]
    assert driver.count("mm_ok=0") == 6
    deck = (folder / "offset.sp").read_text()
    assert " searches=1 search_reads=12 " in deck
    assert deck.count(".include ../bench/offset_search.inc") == 1
    assert ".include ../bench/read_core.spice" in deck
    text = config.read_text()
    assert "samples = 12" in text and f'name = "offset_{block}"' in text
    assert f"{block}/{{cell}}.spice" in text
