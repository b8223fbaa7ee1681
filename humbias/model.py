import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from humbias import acm, kit, size

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNITS = ROOT / "design" / "humbias_units.toml"
SOURCE = ROOT / "model" / "humbias.va"
COMPILED = ROOT / "build" / "model" / "humbias.osdi"
HARNESS = ROOT / "benches" / "humbias_harness.spice"
LO_BENCH = ROOT / "benches" / "lo.sp"
OUTBANK = ROOT / "xschem" / "humbias_outbank.sch"
MIRROR = ROOT / "xschem" / "humbias_mirror.sch"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

OUTPUTS = 4
MODEL_NAME = "humbias_va"
MODULE = "humbias"
TOP_LEVEL_FILES = ("humbias.spice", "humbias_ctrl.spice")

# FIT POINTS
FIT_SUPPLIES = (1.62, 1.98)
OUTPUT_LOW = 0.3  # V
OUTPUT_HEADROOM = 0.4  # V below VDD at the top of the output range
SUPPLY_NOMINAL = 1.8
OUTPUT_NOMINAL = 0.5 * (OUTPUT_LOW + SUPPLY_NOMINAL - OUTPUT_HEADROOM)
FIT_ITERATIONS = 50

TIMEOUT = 900  # s, one ngspice run
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")


class ModelError(RuntimeError):
    pass


# DESIGN FILE

def load_units(path=UNITS):
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from error


def drawn_core(units):
    """K, M, D and if2 from the drawn unit counts, checked against the sizing tool's."""
    try:
        counts, mirror, core = units["core_counts"], units["mirror_counts"], units["core"]
        k1 = mirror["branch3"] / mirror["branch2_diode"]
        k2 = mirror["branch1"] / mirror["branch2_diode"]
        K, M, D = size.core_point(counts["m1"], counts["m2"], counts["m3"], counts["m4"], k1, k2)
        written = (core["K"], core["M"], core["D"])
    except (KeyError, TypeError, ZeroDivisionError) as error:
        raise ModelError(f"design file lacks a core count: {error}") from error
    for name, drawn, value in zip("KMD", (K, M, D), written):
        if not math.isclose(drawn, value, rel_tol=1e-6):
            raise ModelError(f"drawn {name} = {drawn:g} differs from the sizing tool's {value:g}")
    return {"K": K, "M": M, "D": D, "k1": k1, "k2": k2, "if2": acm.solve_if2(K, M, D)}


def model_constants(units):
    """Every model parameter that does not depend on the corner."""
    try:
        unit = units["nmos_unit"]
        counts = units["core_counts"]
        area = units["core_area_um2"]
        sens = units["sensitivity"]
        sigma = units["mismatch_pct"]
        pmos = units["pmos_unit"]
        mirror = units["mirror_counts"]
        core = drawn_core(units)
        return {
            "r_core": unit["mobility_ratio"],
            "s2": counts["m2"] * unit["w_um"] / unit["l_um"],
            "if2": core["if2"],
            "ref_units": mirror["branch2_diode"],
            "k1": core["k1"],
            "k2": core["k2"],
            "tau0": units["startup_low_range"]["tau0_us"] * 1e-6,
            "s_dvth12": sens["dvth12_pct_per_mv"],
            "sigma_dvth12": size.pair_sigma(size.AVT_NFET, area["m1"], area["m2"]),
            "s_dvth34": sens["dvth34_pct_per_mv"],
            "sigma_dvth34": size.pair_sigma(size.AVT_NFET, area["m3"], area["m4"]),
            "sigma_k1": sigma["k1"],
            "sigma_k2": sigma["k2"],
            "sigma_unit": sigma["output_unit"],
            "group_a": mirror["group_a_per_output"],
            "group_b": mirror["group_b_per_output"],
            "v_supply_nom": SUPPLY_NOMINAL,
            "v_nom": OUTPUT_NOMINAL,
            "pmos_w": pmos["w_um"],
            "pmos_l": pmos["segment_l_um"],
            "pmos_segments": pmos["segments"],
            "nmos_w": unit["w_um"],
            "nmos_l": unit["l_um"],
        }
    except KeyError as error:
        raise ModelError(f"design file lacks {error}") from error


def core_sigma_pct(constants):
    return math.sqrt((constants["s_dvth12"] * constants["sigma_dvth12"]) ** 2
                     + (constants["s_dvth34"] * constants["sigma_dvth34"]) ** 2
                     + constants["sigma_k1"] ** 2 + constants["sigma_k2"] ** 2)


def i_ref(constants, i_sq):
    return constants["r_core"] * i_sq * constants["s2"] * constants["if2"]


MODEL_KEYS = ("i_sq", "r_core", "s2", "if2", "ref_units", "k1", "k2", "ls", "g_out", "v_supply_nom",
              "v_nom", "tau0", "s_dvth12", "sigma_dvth12", "s_dvth34", "sigma_dvth34", "sigma_k1",
              "sigma_k2", "sigma_unit", "group_a", "group_b")


def model_card(parameters):
    missing = [key for key in MODEL_KEYS if key not in parameters]
    if missing:
        raise ModelError(f"model card lacks {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in MODEL_KEYS)
    return f".model {MODEL_NAME} {MODULE} {values}"


def instance_line(name, nodes, draws=None):
    """One model instance; draws maps z_core, z0..z3 to standard normal values."""
    text = f"{name} {' '.join(nodes)} {MODEL_NAME}"
    if draws:
        text += " " + " ".join(f"{key}={value:.9g}" for key, value in draws.items())
    return text


# SCHEMATIC SIZES

def schematic_device(path, name):
    """W, L and instance count of a device in an xschem schematic."""
    text = pathlib.Path(path).read_text()
    match = re.search(r"\{name=" + re.escape(name) + r"(?:\[(\d+):(\d+)\])?\s(.*?)\}", text, re.S)
    if not match:
        raise ModelError(f"{path} has no device {name}")
    fields = dict(re.findall(r"^(W|L)=(\S+)$", match.group(3), re.M))
    if set(fields) != {"W", "L"}:
        raise ModelError(f"{name} in {path} has no plain W and L")
    count = abs(int(match.group(1)) - int(match.group(2))) + 1 if match.group(1) else 1
    return float(fields["W"]), float(fields["L"]), count


# FIT OF LS AND G_OUT

def fit_line_and_output(points, v_nom=OUTPUT_NOMINAL, v_supply_nom=SUPPLY_NOMINAL):
    """Least squares of I = A (1 + LS (VDD - VDD_nom)) (1 + g_out (V_OUT - V_nom)) on ln I.

    points holds (VDD, V_OUT, I) rows. Gauss-Newton from the log-linear estimate, bounded by count.
    """
    data = np.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3:
        raise ModelError(f"the fit needs at least three (VDD, V_OUT, I) points, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 2] <= 0.0):
        raise ModelError("the fit needs finite, positive currents")
    supply = data[:, 0] - v_supply_nom
    output = data[:, 1] - v_nom
    target = np.log(data[:, 2])
    design = np.column_stack([np.ones_like(supply), supply, output])
    if np.linalg.matrix_rank(design) < 3:
        raise ModelError("fit points do not separate supply from output voltage")

    start, *_ = np.linalg.lstsq(design, target, rcond=None)
    log_scale, ls, g_out = start
    for _ in range(FIT_ITERATIONS):
        line = 1.0 + ls * supply
        load = 1.0 + g_out * output
        if np.any(line <= 0.0) or np.any(load <= 0.0):
            raise ModelError("fit left the range where both factors are positive")
        residual = target - (log_scale + np.log(line) + np.log(load))
        jacobian = np.column_stack([np.ones_like(supply), supply / line, output / load])
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        log_scale, ls, g_out = log_scale + step[0], ls + step[1], g_out + step[2]
        if np.max(np.abs(step)) < 1e-14:
            break
    return {"scale": math.exp(log_scale), "ls": float(ls), "g_out": float(g_out)}


def err_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0.0:
        raise ModelError(f"cannot compare model {model!r} with transistor {transistor!r}")
    return 100.0 * abs(model - transistor) / transistor


# NGSPICE

def run_ngspice(deck, timeout=TIMEOUT):
    deck = pathlib.Path(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"ngspice on {deck} ran past {timeout} s") from error
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {result.returncode}), see {deck.with_suffix('.log')}")
    return text


def read_measures(text, names):
    """Values printed as NAME = NUMBER; every name must appear once with a number."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ModelError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"simulation output lacks {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"simulation gave no finite value for {', '.join(bad)}")
    return found


def read_points(text, count):
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            try:
                points.append(tuple(float(field) for field in fields[1:4]))
            except ValueError as error:
                raise ModelError(f"garbled fit point {line!r}") from error
            if len(fields) != 4:
                raise ModelError(f"garbled fit point {line!r}")
    if len(points) != count:
        raise ModelError(f"fit run printed {len(points)} points, expected {count}")
    return points


CONTROL_START = [".control", "set num_threads=1"]


def geometry(width):
    # junction areas and perimeters as the kit's xschem symbols give one finger, in um
    return f"ad={width * 0.29:.6g} as={width * 0.29:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g}"


def device(name, drain, gate, source, bulk, model, width, length):
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
            f"L={length:g} W={width:g} nf=1 {geometry(width)}")


# UNIT RUN

def unit_deck(folder, header, constants, vt):
    lines = [
        "* single nfet_01v8 unit, saturated and triode sweeps",
        f".include {header}",
        *kit.unit_lines(constants["nmos_w"], constants["nmos_l"], vt),
    ]
    deck = folder / "unit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# OUTPUT UNIT FIT

def fit_deck(folder, header, constants, unit_current):
    width, segment, segments = constants["pmos_w"], constants["pmos_l"], constants["pmos_segments"]
    cascode_w, cascode_l, _ = schematic_device(OUTBANK, "MCA0")
    stack_w, stack_l, stack_count = schematic_device(MIRROR, "MBC")
    switch_w, switch_l, _ = schematic_device(MIRROR, "MPDT")
    # MNF takes one unit current from VBP and each MNS copy sinks as much from the VBC stack
    sink_count = schematic_device(MIRROR, "MNS")[2]

    def unit(prefix, top, gate, bottom):
        rows, node = [], top
        for index in range(segments):
            below = bottom if index == segments - 1 else f"{prefix}_mid{index}"
            rows.append(device(f"X{prefix}{index}", below, gate, node, "vdd", "pfet_01v8", width, segment))
            node = below
        return rows

    lines = [
        "* output unit and its cascode against a diode copy at a bench current",
        f".include {header}",
        f"vsup vdd 0 {SUPPLY_NOMINAL:g}",
        "",
        "* DIODE COPY",
        f"ibias vbp 0 {unit_current:.6g}",
        *unit("D", "vdd", "vbp", "vbp"),
        "",
        "* VBC STACK, SINK AS A BENCH CURRENT",
        device("XPDT", "top", "0", "vdd", "vdd", "pfet_01v8", switch_w, switch_l),
    ]
    node = "top"
    for index in range(stack_count - 1, -1, -1):
        below = "vbc" if index == 0 else f"stack{index - 1}"
        lines.append(device(f"XBC{index}", below, "vbc", node, "vdd", "pfet_01v8", stack_w, stack_l))
        node = below
    lines += [
        f"ivbc vbc 0 {sink_count * unit_current:.6g}",
        "",
        "* OUTPUT UNIT UNDER ITS CASCODE",
        *unit("O", "vdd", "vbp", "ocas"),
        device("XC", "out", "vbc", "ocas", "vdd", "pfet_01v8", cascode_w, cascode_l),
        f"vout out 0 {OUTPUT_LOW:g}",
        "",
        *CONTROL_START,
    ]
    for supply, output in fit_points():
        lines += [
            f"alter vsup dc = {supply:g}",
            f"alter vout dc = {output:g}",
            "op",
            "let current = abs(i(vout))",
            f"echo point {supply:g} {output:g} $&current",
        ]
    lines += ["quit", ".endc", ".end"]
    deck = folder / "fit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def fit_points():
    return [(supply, output) for supply in FIT_SUPPLIES for output in (OUTPUT_LOW, supply - OUTPUT_HEADROOM)]


# LOW-RANGE RUNS

def harness_lines(model):
    """The bench harness with its includes made absolute; the model replaces the top level."""
    lines, dropped = [], []
    for line in HARNESS.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".include"] and len(fields) == 2:
            path = (HARNESS.parent / fields[1]).resolve()
            if model and path.name in TOP_LEVEL_FILES:
                dropped.append(path.name)
                continue
            line = f".include {path}"
        lines.append(line)
    if model and sorted(dropped) != sorted(TOP_LEVEL_FILES):
        raise ModelError(f"{HARNESS} no longer includes {', '.join(TOP_LEVEL_FILES)}")
    return lines


def lo_stimulus():
    """Stimulus, run and output measures of the lo bench, taken from its deck."""
    keep = re.compile(r"^(\.param\s|v\w+\s|\.tran\s|\.meas\s+tran\s+iout\d_na\s)", re.I)
    lines = [line for line in LO_BENCH.read_text().splitlines()[1:] if keep.match(line)]
    measures = [line for line in lines if line.lower().startswith(".meas")]
    if len(measures) != OUTPUTS or sum(line.lower().startswith(".tran") for line in lines) != 1:
        raise ModelError(f"{LO_BENCH} no longer has one .tran and {OUTPUTS} output averages")
    return lines


def wrapper_lines():
    # The model has no compensated mode, so TCOMP ends at the wrapper.
    return [".subckt humbias VDD VSS EN RANGE TCOMP IOUT0 IOUT1 IOUT2 IOUT3",
            instance_line("nmodel", ["VDD", "VSS", "EN", "RANGE", "IOUT0", "IOUT1", "IOUT2", "IOUT3"]),
            ".ends"]


def model_lo_deck(folder, header, parameters):
    lines = [
        "* Verilog-A model of humbias in the lo bench's conditions",
        f".include {header}",
        model_card(parameters),
        *wrapper_lines(),
        *harness_lines(model=True),
        *lo_stimulus(),
        ".control",
        f"pre_osdi {COMPILED}",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "model_lo.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def transistor_lo_deck(folder, header, netlist):
    # Batch mode without a control section, as signoff runs its decks: a control-mode run keeps
    # every node of the extracted array and takes twice as long.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = [
        "* humbias transistors in the lo bench's conditions",
        f".include {header}",
        f".include {netlist}",
        f".include {kit.pdk_root() / CELL_LIBRARY}",
        *harness_lines(model=False),
        *lo_stimulus(),
        ".end",
    ]
    deck = folder / "transistor_lo.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# BENCH

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def check_compiled():
    if not COMPILED.exists():
        raise ModelError(f"{COMPILED} is missing, run make model")
    if COMPILED.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{COMPILED} is older than {SOURCE}, run make model")


def bench():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    celsius = float(environment("SIGNOFF_TEMP"))
    supply = float(environment("SIGNOFF_VDD"))
    if not math.isclose(supply, SUPPLY_NOMINAL):
        raise ModelError(f"the model bench runs at {SUPPLY_NOMINAL} V, not {supply} V")
    if float(os.environ.get("SIGNOFF_TCOMP", "0")) != 0:
        raise ModelError("the model bench runs with TCOMP = 0 only")
    check_compiled()
    constants = model_constants(load_units())

    # ONE NMOS UNIT
    # I_SQ comes from the unit's triode transconductance, as the sizing tool's mobility_ratio does
    vt = acm.thermal_voltage(celsius)
    # kit's runner, which also fails when the run writes no unit.dat
    kit.run_ngspice(unit_deck(folder, header, constants, vt), "unit.dat", TIMEOUT)
    unit = kit.read_unit(folder / "unit.dat", constants["nmos_w"], constants["nmos_l"], vt)
    i_sq = unit["i_sq_mobility_na"] * 1e-9
    reference = i_ref(constants, i_sq)

    # LS AND G_OUT
    text = run_ngspice(fit_deck(folder, header, constants, reference / constants["ref_units"]))
    fit = fit_line_and_output(read_points(text, len(fit_points())))

    # MODEL AND TRANSISTORS
    parameters = {**constants, "i_sq": i_sq, "ls": fit["ls"], "g_out": fit["g_out"]}
    names = [f"iout{index}_na" for index in range(OUTPUTS)]
    model = read_measures(run_ngspice(model_lo_deck(folder, header, parameters)), names)
    transistor = read_measures(run_ngspice(transistor_lo_deck(folder, header, netlist)), names)

    print(f"i_sq_na = {unit['i_sq_mobility_na']:.6g}")
    print(f"i_sq_saturated_na = {unit['i_sq_na']:.6g}")
    print(f"n = {unit['n']:.6g}")
    print(f"r_core = {constants['r_core']:.6g}")
    print(f"if2 = {constants['if2']:.6g}")
    print(f"i_ref_model_na = {reference * 1e9:.6g}")
    print(f"ls_pct_per_v = {100 * fit['ls']:.6g}")
    print(f"g_out_pct_per_v = {100 * fit['g_out']:.6g}")
    print(f"fit_scale = {fit['scale'] * constants['ref_units'] / reference:.6g}")
    for index, name in enumerate(names):
        print(f"iout{index}_model_na = {model[name]:.6g}")
        print(f"iout{index}_transistor_na = {transistor[name]:.6g}")
    for name in names:
        print(f"err_pct = {err_pct(model[name], transistor[name]):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m humbias.model",
                                     description="Model bench of humbias, run by signoff at each corner")
    parser.add_argument("command", choices=["bench"])
    parser.parse_args(argv)
    try:
        bench()
    except (ModelError, kit.KitError, acm.BracketError, acm.ConvergenceError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"humbias.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
