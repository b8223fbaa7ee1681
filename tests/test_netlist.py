import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"
CELLS = ["humbias_core", "humbias_mirror", "humbias_startup", "humbias_outbank"]
UNITS = tomllib.loads((ROOT / "design" / "humbias_units.toml").read_text())


def devices(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist first"
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
        found.append({"name": words[0], "nodes": words[1:5], "model": model, **params})
    assert found, f"no kit device in {path}"
    return found


def count(cell, pattern):
    return sum(bool(re.fullmatch(pattern, device["name"], re.I)) for device in devices(cell))


# UNIT RULES
@pytest.mark.parametrize("cell", CELLS)
def test_every_device_is_one_unit_within_the_model_bins(cell):
    for device in devices(cell):
        assert float(device["L"]) <= 20.0, device["name"]
        assert device.get("nf", "1") == "1", device["name"]
        assert device.get("m", "1") == "1" and device.get("mult", "1") == "1", device["name"]
        for key in ("ad", "as", "pd", "ps"):
            assert key in device, f"{device['name']} has no {key}"


def test_unit_sizes_follow_the_sizing_tool():
    nmos = UNITS["nmos_unit"]
    pmos = UNITS["pmos_unit"]
    core = [device for device in devices("humbias_core") if re.fullmatch(r"XM[1-4]\[\d+\]", device["name"], re.I)]
    assert core
    for device in core:
        assert (float(device["W"]), float(device["L"])) == (nmos["w_um"], nmos["l_um"]), device["name"]
    mirror = [device for device in devices("humbias_mirror") if re.fullmatch(r"XM[AB][123F](\[\d+\])?", device["name"], re.I)]
    mirror += [device for device in devices("humbias_outbank") if re.fullmatch(r"XM[AB]\d\[\d+\]", device["name"], re.I)]
    assert mirror
    for device in mirror:
        assert (float(device["W"]), float(device["L"])) == (pmos["w_um"], pmos["segment_l_um"]), device["name"]


def test_outbank_counts_follow_the_sizing_tool():
    counts = UNITS["mirror_counts"]
    segments = UNITS["pmos_unit"]["segments"]
    assert count("humbias_outbank", r"XM[AB]\d\[\d+\]") == counts["outputs"] * segments * (
        counts["group_a_per_output"] + counts["group_b_per_output"])
    for out in range(counts["outputs"]):
        assert count("humbias_outbank", rf"XMA{out}\[\d+\]") == counts["group_a_per_output"] * segments
        assert count("humbias_outbank", rf"XMB{out}\[\d+\]") == counts["group_b_per_output"] * segments
        assert count("humbias_outbank", rf"XMCA{out}") == counts["group_a_per_output"]
        for side in ("S", "D"):
            assert count("humbias_outbank", rf"XMCB{side}{out}(0|\[\d+\])") == counts["group_b_per_output"]


def test_probed_outbank_cascodes_keep_plain_names():
    # The diagnostic bench reads @m parameters of these, which ngspice can't do on a bracketed name
    names = {device["name"].upper() for device in devices("humbias_outbank")}
    for out in range(UNITS["mirror_counts"]["outputs"]):
        assert f"XMCBD{out}0" in names


def test_outbank_has_no_wire_load():
    text = (NETLISTS / "humbias_outbank.spice").read_text()
    assert not re.search(r"^C", text, re.M | re.I)


def test_core_counts_follow_the_sizing_tool():
    counts = UNITS["core_counts"]
    for device in ("m1", "m2", "m3", "m4"):
        assert count("humbias_core", rf"X{device}\[\d+\]") == counts[device], device


def test_mirror_branches_follow_the_sizing_tool():
    counts = UNITS["mirror_counts"]
    pmos = UNITS["pmos_unit"]
    for branch, units in (("1", counts["branch1"]), ("2", counts["branch2_diode"]), ("3", counts["branch3"]), ("F", counts["vbc_feed"])):
        for segment in ("A", "B"):
            assert count("humbias_mirror", rf"XM{segment}{branch}(\[\d+\])?") == units, (branch, segment)
