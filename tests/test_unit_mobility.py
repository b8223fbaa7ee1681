import numpy as np
import pytest

from humbias import acm, kit

VT = acm.thermal_voltage(27.0)


def triode_sweep(beta, threshold=0.6, degradation=0.4):
    gate = np.linspace(0.0, 1.8, 901)
    overdrive = np.clip(gate - threshold, 0.0, None)
    # mobility falls with overdrive, so gm peaks just above threshold
    current = beta * overdrive / (1.0 + degradation * overdrive) * 0.5 * VT
    return gate, current


def test_mobility_i_sq_known_beta():
    beta = 2e-4  # A/V2 for W/L = 2
    gate, current = triode_sweep(beta, degradation=0.05)
    value = kit.mobility_i_sq(gate, current, 4.0, 2.0, VT, slope=1.4)
    assert value == pytest.approx(1.4 * (beta / 2.0) * VT ** 2 / 2, rel=0.01)


def test_mobility_i_sq_scales_with_beta_and_slope():
    gate, current = triode_sweep(1e-4)
    low = kit.mobility_i_sq(gate, current, 2.0, 2.0, VT, slope=1.4)
    gate, current = triode_sweep(2e-4)
    high = kit.mobility_i_sq(gate, current, 2.0, 2.0, VT, slope=1.4)
    assert high / low == pytest.approx(2.0, rel=0.01)
    assert kit.mobility_i_sq(gate, current, 2.0, 2.0, VT, slope=2.8) / high == pytest.approx(2.0, rel=1e-9)


def test_mobility_i_sq_rejects_a_rising_edge_sweep():
    gate = np.linspace(0.0, 1.8, 901)
    current = gate ** 3  # gm still rising at the end of the sweep
    with pytest.raises(kit.KitError):
        kit.mobility_i_sq(gate, current, 2.0, 2.0, VT, slope=1.4)


def test_read_unit_rejects_garbled_file(tmp_path):
    path = tmp_path / "unit.dat"
    path.write_text("v-sweep i(vds)\n0 1e-12\nnot numbers\n")
    with pytest.raises(kit.KitError):
        kit.read_unit(path, 11.34, 4.41, VT)


def test_read_unit_rejects_missing_file(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_unit(tmp_path / "absent.dat", 11.34, 4.41, VT)
