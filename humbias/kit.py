import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import numpy as np

from humbias import acm

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_KIT = pathlib.Path("design/kit_tt.toml")
COMMAND = "python3 -m humbias.kit --corner tt --out design/kit_tt.toml"

NFET_LENGTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)  # um
NFET_WIDTH = 10.0
PFET_WIDTH = 2.5
PFET_SEGMENT = 20.0
PFET_SEGMENTS = 2
SUPPLY = 1.8
DRAIN_VOLTAGE = 0.9  # VDS (|VDS| for the pfet), saturated at every level we fit
FIT_LEVEL = 3.0  # if where F(if) = 0, so VG = VT0 there
SWEEP_STEP = 0.002
CURRENT_FLOOR = 1e-13  # below this junction leakage bends gm/ID
CURVE_LOW = 1e-9  # A per square
CURVE_HIGH = 1e-5
CURVE_POINTS = 25

# CORE RUN
CORE_RUN = pathlib.Path("build/kit_core")
CASCODE_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
CASCODE_WIDTH = 5.0
CASCODE_LENGTH = 2.0
# Drain of M2C in place of the PMOS diode. I_REF moves by 0.1% between 0.6 and 1.2 V
# behind the cascode, so the exact VBP does not matter.
MIRROR_DIODE = 0.75  # V
START_CURRENT = 0.5e-6  # A into G1 and D3 at the first sweep point
START_STEPS = 25
ZERO_STATE = 1e-9  # A, I_REF below this is the off state of the loop


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    return pathlib.Path(root)


# DECK

def _geometry(width):
    # Same junction areas as the kit's xschem symbols give a single-finger device, in um
    # because the kit sets scale=1u
    area = f"{width * 0.29:.4g}"
    perimeter = f"{2 * (width + 0.29):.4g}"
    return f"ad={area} as={area} pd={perimeter} ps={perimeter}"


def write_deck(folder, corner, celsius):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    library = pdk_root() / MODEL_LIBRARY
    lines = [
        f"* ACM characterisation of nfet_01v8 and pfet_01v8 at {corner}, {celsius:g} C",
        f".lib {library} {corner}",
        f".temp {celsius:g}",
        "",
        "VG g 0 0",
        f"VGP gp 0 {SUPPLY}",
        f"VDD vdd 0 {SUPPLY}",
        "",
        "* NFET GRID",
    ]
    for index, length in enumerate(NFET_LENGTHS):
        lines.append(f"VDN{index} dn{index} 0 {DRAIN_VOLTAGE}")
        lines.append(f"XN{index} dn{index} g 0 0 sky130_fd_pr__nfet_01v8 "
                     f"L={length:g} W={NFET_WIDTH:g} nf=1 {_geometry(NFET_WIDTH)}")

    lines += ["", "* PFET UNIT, SEGMENTS IN SERIES"]
    lines.append(f"VDP dp 0 {SUPPLY - DRAIN_VOLTAGE:g}")
    node = "vdd"
    for segment in range(PFET_SEGMENTS):
        drain = "dp" if segment == PFET_SEGMENTS - 1 else f"ps{segment}"
        lines.append(f"XP{segment} {drain} gp {node} vdd sky130_fd_pr__pfet_01v8 "
                     f"L={PFET_SEGMENT:g} W={PFET_WIDTH:g} nf=1 {_geometry(PFET_WIDTH)}")
        node = drain

    nfet_vectors = " ".join(f"i(VDN{index})" for index in range(len(NFET_LENGTHS)))
    lines += [
        *CONTROL_START,
        f"dc VG 0 {SUPPLY} {SWEEP_STEP}",
        f"wrdata nfet.dat {nfet_vectors}",
        f"dc VGP {SUPPLY} 0 -{SWEEP_STEP}",
        "wrdata pfet.dat i(VDP)",
        *CONTROL_END,
    ]
    deck = folder / "kit.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# NGSPICE
CONTROL_START = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
CONTROL_END = ["quit", ".endc", ".end"]


def check_ngspice():
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")


def run_ngspice(deck, output, timeout):
    """Run a deck in its folder; the log sits beside it, and the run must write output."""
    check_ngspice()
    output = deck.parent / output
    output.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True, timeout=timeout)
    log = deck.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.exists():
        raise KitError(f"ngspice failed on {deck}, see {log}")
    return output


# EXTRACTION

def extract(gate, current, width, length, vt):
    """Slope factor and I_SQ from the saturated gm/ID curve.

    n comes from the weak-inversion plateau of gm/ID. I_SQ comes from the point
    where gm/ID has fallen to 2/(1 + sqrt(1 + if)) of it, at if = FIT_LEVEL.
    """
    current = np.abs(np.asarray(current, dtype=float))
    gate = np.abs(np.asarray(gate, dtype=float))
    order = np.argsort(gate)
    gate, current = gate[order], current[order]

    usable = current > CURRENT_FLOOR
    if usable.sum() < 20:
        raise KitError(f"too few points above {CURRENT_FLOOR:g} A for L = {length:g} um")
    gate, current = gate[usable], current[usable]
    ratio = np.gradient(np.log(current), gate)

    peak = int(np.argmax(ratio))
    plateau = ratio[peak]
    slope = 1.0 / (vt * plateau)

    target = 2.0 / (1.0 + math.sqrt(1.0 + FIT_LEVEL))
    falling = ratio[peak:] / plateau
    below = np.nonzero(falling < target)[0]
    if below.size == 0:
        raise KitError(f"gm/ID never fell to {target:.3f} of its peak for L = {length:g} um")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (ratio[lower] / plateau - target) / ((ratio[lower] - ratio[upper]) / plateau)
    log_current = math.log(current[lower]) + fraction * (math.log(current[upper]) - math.log(current[lower]))
    threshold = gate[lower] + fraction * (gate[upper] - gate[lower])

    specific = math.exp(log_current) / FIT_LEVEL
    return {
        "l_um": length,
        "w_um": width,
        "n": slope,
        "i_sq_na": specific / (width / length) * 1e9,
        "vt0_v": threshold,
        "gm_id_peak_per_v": plateau,
    }


def _read_columns(path):
    with open(path) as handle:
        handle.readline()
        data = np.loadtxt(handle)
    return data[:, 0], data[:, 1:]


def characterise(folder, corner="tt", celsius=27.0):
    deck = write_deck(folder, corner, celsius)
    run_ngspice(deck, "pfet.dat", timeout=600)
    vt = acm.thermal_voltage(celsius)

    gate, currents = _read_columns(folder / "nfet.dat")
    nfet = [extract(gate, currents[:, index], NFET_WIDTH, length, vt)
            for index, length in enumerate(NFET_LENGTHS)]

    gate, currents = _read_columns(folder / "pfet.dat")
    pfet = extract(SUPPLY - gate, currents[:, 0], PFET_WIDTH, PFET_SEGMENTS * PFET_SEGMENT, vt)
    pfet["segments"] = PFET_SEGMENTS
    pfet["segment_l_um"] = PFET_SEGMENT
    curve = gm_id_curve(SUPPLY - gate, currents[:, 0], PFET_WIDTH / (PFET_SEGMENTS * PFET_SEGMENT))
    return {"corner": corner, "celsius": celsius, "vt_v": vt, "nfet": nfet, "pfet": pfet,
            "pfet_curve": curve}


def gm_id_curve(gate, current, squares):
    """Simulated gm/ID against current per square, read straight from the sweep.

    The pfet_01v8 curve carries a hump in deep weak inversion (near 10 pA for the
    2.5/40 unit), so its plateau gives a slope factor that holds only there. The
    sizing takes gm/ID of the mirror unit from this table instead of the ACM fit.
    """
    current = np.abs(np.asarray(current, dtype=float))
    gate = np.abs(np.asarray(gate, dtype=float))
    order = np.argsort(gate)
    gate, current = gate[order], current[order]
    ratio = np.gradient(np.log(current), gate)
    density = current / squares
    points = np.logspace(math.log10(CURVE_LOW), math.log10(CURVE_HIGH), CURVE_POINTS)
    keep = density > CURRENT_FLOOR / squares
    values = np.interp(np.log(points), np.log(density[keep]), ratio[keep])
    return {"density_na": [float(point * 1e9) for point in points],
            "gm_id_per_v": [float(value) for value in values]}


# UNIT CHARACTERISATION
# The core's current follows mu T^2 far more closely than the saturated I_SQ at if = 3 does,
# which rises about three times as fast over 0 to 70 C. The unit's I_SQ is therefore also
# taken from the peak transconductance in triode, where I = beta (VGS - VT) VDS and
# gm = beta VDS, as I_SQ = n beta phit^2 / 2 per square.

def unit_lines(width, length, vt):
    """Device and sweeps of one nfet_01v8 unit, saturated and at VDS = phit/2."""
    return [
        "VG g 0 0",
        f"VDS ds 0 {DRAIN_VOLTAGE}",
        f"VDT dt 0 {0.5 * vt:.6g}",
        f"XS ds g 0 0 sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf=1 {_geometry(width)}",
        f"XT dt g 0 0 sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf=1 {_geometry(width)}",
        *CONTROL_START,
        f"dc VG 0 {SUPPLY} {SWEEP_STEP / 2:g}",
        "wrdata unit.dat i(VDS) i(VDT)",
        *CONTROL_END,
    ]


def mobility_i_sq(gate, current, width, length, vt, slope):
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if gate.size < 100:
        raise KitError(f"triode sweep of L = {length:g} um has only {gate.size} points")
    transconductance = np.gradient(current, gate)
    peak = int(np.argmax(transconductance))
    if peak in (0, gate.size - 1):
        raise KitError(f"triode transconductance of L = {length:g} um peaks at the end of the sweep")
    beta = transconductance[peak] / (0.5 * vt)
    return slope * beta / (width / length) * vt ** 2 / 2


def read_unit(path, width, length, vt):
    """n and both I_SQ of the unit from the sweeps of unit_lines."""
    try:
        with open(path) as handle:
            handle.readline()
            data = np.atleast_2d(np.loadtxt(handle))
    except (OSError, ValueError) as error:
        raise KitError(f"cannot read the unit sweep {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 3:
        raise KitError(f"unit sweep {path} has {data.shape[-1]} columns, not 3")
    saturated = extract(data[:, 0], data[:, 1], width, length, vt)
    saturated["i_sq_mobility_na"] = mobility_i_sq(data[:, 0], data[:, 2], width, length, vt,
                                                  saturated["n"]) * 1e9
    return saturated


def characterise_unit(folder, width, length, corner="tt", celsius=27.0):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    vt = acm.thermal_voltage(celsius)
    lines = [
        f"* nfet_01v8 unit {width:g}/{length:g} at {corner}, {celsius:g} C",
        f".lib {pdk_root() / MODEL_LIBRARY} {corner}",
        f".temp {celsius:g}",
        "",
        *unit_lines(width, length, vt),
    ]
    deck = folder / "unit.spice"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, "unit.dat", timeout=300)
    return read_unit(folder / "unit.dat", width, length, vt)


# CORE CHARACTERISATION

def _series(lines, name, top, gate, bottom, count, width, length):
    node = top
    for index in range(count - 1, -1, -1):
        below = bottom if index == 0 else f"s{name}_{index - 1}"
        lines.append(f"X{name}_{index} {node} {gate} {below} 0 sky130_fd_pr__nfet_01v8 "
                     f"L={length:g} W={width:g} nf=1 {_geometry(width)}")
        node = below


def write_core_deck(folder, width, length, counts, k1, k2, corner="tt", celsius=27.0):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    library = pdk_root() / MODEL_LIBRARY
    cascode = f"{CASCODE_MODEL} L={CASCODE_LENGTH:g} W={CASCODE_WIDTH:g} nf=1 {_geometry(CASCODE_WIDTH)}"
    unit = f"sky130_fd_pr__nfet_01v8 L={length:g} W={width:g} nf=1 {_geometry(width)}"
    lines = [
        f"* humbias core with ideal mirrors at {corner}, {celsius:g} C, unit {width:g}/{length:g}",
        f".lib {library} {corner}",
        f".temp {celsius:g}",
        "",
        f"VDD vdd 0 {SUPPLY}",
        f"VBP vbp 0 {MIRROR_DIODE:g}",
        "VREF vbp d2 0",
        f"F1 vdd g1 VREF {k2:g}",
        f"F3 vdd d3 VREF {k1:g}",
        "",
        "* START CURRENT, SWEPT TO ZERO",
        "ISTART vdd start 0",
        "VSTART start g1 0",
        "FSTART vdd d3 VSTART 1",
        "",
        "* M1 UNDER ITS CASCODE",
        f"XM1C g1 d3 n1 0 {cascode}",
    ]
    for index in range(counts["m1"]):
        lines.append(f"XM1_{index} n1 g1 0 0 {unit}")
    lines += ["", "* M2 UNDER ITS CASCODE", f"XM2C d2 d3 n2 0 {cascode}"]
    for index in range(counts["m2"]):
        lines.append(f"XM2_{index} n2 g1 x 0 {unit}")
    lines += ["", "* M3 DIODE AND M4 IN TRIODE, SERIES UNITS"]
    _series(lines, "M3", "d3", "d3", "x", counts["m3"], width, length)
    _series(lines, "M4", "x", "d3", "0", counts["m4"], width, length)
    lines += [
        *CONTROL_START,
        f"dc ISTART {START_CURRENT:g} 0 {-START_CURRENT / START_STEPS:g}",
        "wrdata core.dat i(VREF) v(g1) v(d3) v(x) v(n1) v(n2)",
        *CONTROL_END,
    ]
    deck = folder / "core.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def characterise_core(folder, width, length, counts, k1, k2, corner="tt", celsius=27.0):
    """I_REF of the NMOS core built from the unit, fed by ideal mirrors.

    The start current is swept down to zero so that the last point continues
    from the conducting state rather than the off state of the loop.
    """
    check_ngspice()
    deck = write_core_deck(pathlib.Path(folder), width, length, counts, k1, k2, corner, celsius)
    data = run_ngspice(deck, "core.dat", timeout=300)

    with open(data) as handle:
        handle.readline()
        table = np.atleast_2d(np.loadtxt(handle))
    last = table[-1]
    if abs(last[0]) > 1e-12 or table.shape[0] < START_STEPS:
        raise KitError(f"start current sweep in {deck} stopped at {last[0]:.3g} A, not at zero")
    i_ref = float(last[1])
    if i_ref < ZERO_STATE:
        raise KitError(f"core in {deck} fell to the off state (I_REF = {i_ref:.3g} A)")
    return {
        "i_ref": i_ref,
        "vg1_v": float(last[2]),
        "vd3_v": float(last[3]),
        "vx_v": float(last[4]),
        "vds1_v": float(last[5]),
        "vds2_v": float(last[6] - last[4]),
    }


# FILE

def _table(name, entry):
    lines = [f"[[{name}]]" if name == "nfet" else f"[{name}]"]
    for key, value in entry.items():
        lines.append(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return lines


CORE_KEYS = ("n1", "n2", "n3", "n4", "k1", "k2")


def _core_row(row):
    lines = ["[[core]]"]
    for key, value in row.items():
        if isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        elif isinstance(value, float):
            lines.append(f"{key} = {value:.6g}")
        else:
            lines.append(f"{key} = {value}")
    return lines


def write_kit(result, path, core_rows=()):
    lines = [
        f"# Generated by `{COMMAND}` from ngspice on the kit, not edited by hand",
        f'library = "{MODEL_LIBRARY}"',
        f'corner = "{result["corner"]}"',
        f'celsius = {result["celsius"]:g}',
        f'vt_v = {result["vt_v"]:.6g}',
        f'drain_v = {DRAIN_VOLTAGE:g}',
        f'fit_level = {FIT_LEVEL:g}',
        "",
    ]
    lines += _table("pfet", result["pfet"]) + [""]
    curve = result["pfet_curve"]
    lines += [
        "[pfet_curve]",
        "density_na = [" + ", ".join(f"{value:.5g}" for value in curve["density_na"]) + "]",
        "gm_id_per_v = [" + ", ".join(f"{value:.5g}" for value in curve["gm_id_per_v"]) + "]",
        "",
    ]
    for entry in result["nfet"]:
        lines += _table("nfet", entry) + [""]
    for row in sorted(core_rows, key=lambda row: tuple(row[key] for key in CORE_KEYS) + (row["l_um"],)):
        lines += _core_row(row) + [""]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _read_core_rows(path):
    path = pathlib.Path(path)
    if not path.exists():
        return []
    try:
        return list(tomllib.loads(path.read_text()).get("core", []))
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit file {path} is not valid TOML, so its core rows can't be kept: {error}") from error


def record_core(path, rows):
    """Merge core runs into the kit file, a new run replacing one of the same counts and unit."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot update kit file {path}: {error}") from error

    def key(row):
        return tuple(row[name] for name in CORE_KEYS) + (round(row["w_um"], 3), round(row["l_um"], 3))

    merged = {key(row): row for row in data.get("core", [])}
    for row in rows:
        merged[key(row)] = row
    write_kit(data, path, merged.values())


class Kit:
    def __init__(self, data):
        try:
            self.celsius = float(data["celsius"])
            self.vt = float(data["vt_v"])
            self.pfet_n = float(data["pfet"]["n"])
            self.pfet_i_sq = float(data["pfet"]["i_sq_na"]) * 1e-9
            self._density = np.array(data["pfet_curve"]["density_na"], dtype=float) * 1e-9
            self._pfet_gm_id = np.array(data["pfet_curve"]["gm_id_per_v"], dtype=float)
            rows = sorted(data["nfet"], key=lambda row: row["l_um"])
            self._lengths = np.array([float(row["l_um"]) for row in rows])
            self._n = np.array([float(row["n"]) for row in rows])
            self._i_sq = np.array([float(row["i_sq_na"]) for row in rows]) * 1e-9
            self.core = [{**row, "l_um": float(row["l_um"]), "i_sq_core_na": float(row["i_sq_core_na"])}
                         for row in data.get("core", [])]
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"kit file is missing or has a bad field: {error}") from error

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.exists():
            raise KitError(f"kit file {path} not found, run `{COMMAND}`")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit file {path} is not valid TOML: {error}") from error
        return cls(data)

    def _interpolate(self, values, length):
        # Linear in ln(L), held flat outside the characterised lengths
        return float(np.interp(math.log(length), np.log(self._lengths), values))

    def nfet_i_sq(self, length):
        return self._interpolate(self._i_sq, length)

    def nfet_n(self, length):
        return self._interpolate(self._n, length)

    def core_rows(self, n1, n2, n3, n4, k1, k2):
        point = (n1, n2, n3, n4, k1, k2)
        return [row for row in self.core if tuple(row[key] for key in CORE_KEYS) == point]

    def pfet_gm_id(self, density):
        """Simulated gm/ID in 1/V at a current per square in A."""
        if not self._density[0] <= density <= self._density[-1]:
            raise KitError(f"pfet current density {density:.3g} A outside the characterised curve")
        return float(np.interp(math.log(density), np.log(self._density), self._pfet_gm_id))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.kit",
                                     description="Characterise nfet_01v8 and pfet_01v8 for the ACM sizing")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--celsius", type=float, default=27.0)
    parser.add_argument("--run", default=None, help="run folder, build/kit_CORNER by default")
    parser.add_argument("--out", default=str(DEFAULT_KIT))
    arguments = parser.parse_args(argv)

    folder = pathlib.Path(arguments.run or f"build/kit_{arguments.corner}")
    try:
        result = characterise(folder, arguments.corner, arguments.celsius)
    except KitError as error:
        print(f"humbias.kit: {error}", file=sys.stderr)
        return 1
    # Core rows come from the sizing runs and do not depend on this sweep, so keep them
    try:
        write_kit(result, arguments.out, _read_core_rows(arguments.out))
    except KitError as error:
        print(f"humbias.kit: {error}", file=sys.stderr)
        return 1

    print(f"{'device':>8} {'L um':>6} {'n':>6} {'I_SQ nA':>8} {'VT0 V':>7}")
    for row in result["nfet"] + [result["pfet"]]:
        name = "pfet" if row is result["pfet"] else "nfet"
        print(f"{name:>8} {row['l_um']:6.1f} {row['n']:6.3f} {row['i_sq_na']:8.2f} {row['vt0_v']:7.3f}")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
