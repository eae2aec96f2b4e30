"""Runs of the real-number crimsar model in Icarus: its files, its build and its codes."""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "crimsar_sar.sv", ROOT / "model" / "crimsar_frontend.sv",
           ROOT / "model" / "crimsar_model.sv", ROOT / "model" / "crimsar_model_tb.sv"]
BUILT = ROOT / "build" / "model" / "crimsar_model.vvp"

NAMES = [f"weight{group}" for group in range(9, -1, -1)] + [
    "offset_v", "comparator_noise_v", "ktc_noise_v", "sample_offset_v", "sample_gain", "aperture_s",
    "delay_per_v_s", "delay_per_v2_s", "square_per_v", "cube_per_v2", "charge_slope", "charge_bend_lsb",
    "charge_bend_v", "charge_cube_per_v3"]

CODES = 1024
FAST_PERIOD_NS = 62.5
SLOW_PERIOD_NS = 1000.0

PARAMETERS_FILE = "parameters.txt"
STIMULUS_FILE = "stimulus.txt"
CODES_FILE = "codes.txt"
VVP_FILE = "crimsar_model.vvp"

DONE = re.compile(r"^model conversions = (\d+)$", re.MULTILINE)


class ModelError(RuntimeError):
    pass


def ideal_parameters(weights=None):
    """Parameters of an ideal converter, with binary weights unless others ({group: LSB}) are given."""
    weights = weights or {group: 2.0 ** (group - 1) if group else 1.0 for group in range(10)}
    parameters = {name: 0.0 for name in NAMES}
    parameters.update({f"weight{group}": weight for group, weight in weights.items()})
    parameters["sample_gain"] = 1.0
    parameters["charge_slope"] = 1.0
    parameters["charge_bend_v"] = 0.1
    return parameters


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def write_parameters(path, parameters):
    """One `name value` line per model parameter, every name exactly once."""
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters: missing {missing}, unknown {unknown}")
    lines = []
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ModelError(f"parameters: {name} is {value}")
        lines.append(f"{name} {value!r}\n")
    Path(path).write_text("".join(lines), encoding="ascii")


def write_stimulus(path, vin, slope):
    """One conversion a line: the differential input in V at the nominal sampling instant and its
    slope in V/s."""
    vin = [float(value) for value in vin]
    slope = [float(value) for value in slope]
    if not vin or len(vin) != len(slope):
        raise ModelError(f"stimulus: {len(vin)} inputs against {len(slope)} slopes")
    if not all(math.isfinite(value) for value in vin + slope):
        raise ModelError("stimulus: an input or slope is not finite")
    Path(path).write_text("".join(f"{value!r} {rate!r}\n" for value, rate in zip(vin, slope)),
                          encoding="ascii")


def compile_model(output, sources=SOURCES):
    """Builds the bench from the sources into output and returns its path."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(output),
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return output


def command(vvp, seed=1, noise=True, period_ns=FAST_PERIOD_NS):
    """The vvp command line of a run in the folder that holds the parameter and stimulus files."""
    return [tool("vvp"), "-n", str(Path(vvp).resolve()), f"+parameters={PARAMETERS_FILE}",
            f"+stimulus={STIMULUS_FILE}", f"+codes={CODES_FILE}", f"+seed={int(seed)}",
            f"+noise={1 if noise else 0}", f"+period_ns={float(period_ns)!r}"]


def read_codes(path, count):
    """The count codes of a codes file, each 0 to 1023."""
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} codes, expected {count}")
    codes = []
    for number, line in enumerate(lines, start=1):
        if not line.isdigit() or int(line) >= CODES:
            raise ModelError(f"{path}:{number}: not a code: {line!r}")
        codes.append(int(line))
    return codes


def simulate(folder, count, vvp, seed=1, noise=True, period_ns=FAST_PERIOD_NS):
    """Codes of a run on the parameter and stimulus files already in folder."""
    folder = Path(folder)
    vvp = Path(vvp)
    if not vvp.is_file():
        raise ModelError(f"no model build at {vvp}")
    codes = folder / CODES_FILE
    codes.unlink(missing_ok=True)

    done = subprocess.run(command(vvp, seed, noise, period_ns), cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    finished = DONE.search(done.stdout)
    if done.returncode != 0 or "FATAL" in output or finished is None:
        raise ModelError(f"vvp failed ({done.returncode}):\n{output}")
    if int(finished[1]) != count:
        raise ModelError(f"vvp made {finished[1]} conversions, expected {count}")
    return read_codes(codes, count)


def run(parameters, vin, slope, folder, seed=1, noise=True, period_ns=FAST_PERIOD_NS, vvp=None):
    """Codes of one model run in folder, one a conversion. The bench is built into folder unless
    a built one (such as build/model/crimsar_model.vvp) is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / PARAMETERS_FILE, parameters)
    write_stimulus(folder / STIMULUS_FILE, vin, slope)
    if vvp is None:
        vvp = compile_model(folder / VVP_FILE)
    return simulate(folder, len(vin), vvp, seed, noise, period_ns)
