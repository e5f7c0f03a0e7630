import math
import re

import numpy as np


class ParameterError(Exception):
    pass


# every entry of a parameter file, in SI units; a list entry pairs with the one named
SCALARS = {
    "vref": "V, half the reference difference",
    "vmid": "V, mid reference and VCM",
    "c_sensor": "F, C1 and C2 at dC/C = 0",
    "t_int": "s, time the Gm output is on the integrator in each of phi2 and phi3",
    "t_sample": "s, one sample",
    "temperature": "C",
    "c_pm": "F, PM node as it is released, C1 and C2 included",
    "c_plate": "F, what the plate adds to PM in phi3, Coff_gm in series with the gate included",
    "gate_coupling": "gate step over the step of the joined PM and plate",
    "gm_offset": "V, residual offset at the gate after auto-zero",
    "gm_conductance": "S, differential output conductance into the summing nodes",
    "gm_noise": "A/rtHz, white differential output current noise",
    "c_int": "F, integrating capacitor, a side",
    "c_sum": "F, summing node to ground besides Cint, a side",
    "integrator_coupling": "OTA input over summing node, through Coff",
    "c_hold": "F, flip-around capacitor of a hold pair, a side",
    "c_hold_input": "F, hold OTA input node besides the pair, a side",
    "hold_cm_offset": "V, common mode of VOP and VON less VMID",
    "hold_noise_rms": "V, rms of half the differential output noise at an instant",
    "hold_noise_density": "V/rtHz, low-frequency density of half the differential output noise",
}
LISTS = {
    "gm_gate": ("gm_current", "V, gate less the level at which the pair draws no differential current"),
    "gm_current": ("gm_gate", "A, differential current that the pair draws from the summing nodes, zero at gm_gate = 0"),
    "integrator_input": ("integrator_output", "V, differential OTA input"),
    "integrator_output": ("integrator_input", "V, differential OTA output, inverted"),
    "hold_input": ("hold_output", "V, differential OTA input"),
    "hold_output": ("hold_input", "V, differential OTA output, inverted"),
}
ENTRY = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(.+?)\s*$")


def read(path):
    """Parameters of one corner from a file of 'name = value' lines (# starts a comment)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    return parse(text, str(path))


def parse(text, source="parameters"):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = ENTRY.match(line)
        if not match:
            raise ParameterError(f"{source}:{number}: not a 'name = value' line")
        name, value = match.groups()
        if name not in SCALARS and name not in LISTS:
            raise ParameterError(f"{source}:{number}: unknown entry {name}")
        if name in found:
            raise ParameterError(f"{source}:{number}: {name} is given twice")
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            raise ParameterError(f"{source}:{number}: {name} is not a number: {value}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise ParameterError(f"{source}:{number}: {name} is not finite")
        if name in SCALARS:
            if len(numbers) != 1:
                raise ParameterError(f"{source}:{number}: {name} takes one value")
            found[name] = numbers[0]
        else:
            found[name] = np.array(numbers)

    missing = [name for name in (*SCALARS, *LISTS) if name not in found]
    if missing:
        raise ParameterError(f"{source}: missing {', '.join(missing)}")
    for name, (partner, _) in LISTS.items():
        if len(found[name]) < 2 or len(found[name]) != len(found[partner]):
            raise ParameterError(f"{source}: {name} and {partner} need two or more points each, as many in both")
    for name in ("gm_gate", "integrator_input", "hold_input"):
        if np.any(np.diff(found[name]) <= 0):
            raise ParameterError(f"{source}: {name} must rise")
    for name in ("gm_current", "integrator_output", "hold_output"):
        if np.any(np.diff(found[name]) < 0):
            raise ParameterError(f"{source}: {name} must not fall")
    for name in ("vref", "c_sensor", "t_int", "t_sample", "c_pm", "c_int", "c_hold", "gate_coupling", "integrator_coupling"):
        if found[name] <= 0:
            raise ParameterError(f"{source}: {name} must be positive")
    for name in ("c_plate", "c_sum", "c_hold_input", "gm_conductance", "gm_noise", "hold_noise_rms",
                 "hold_noise_density"):
        if found[name] < 0:
            raise ParameterError(f"{source}: {name} must not be negative")
    if found["temperature"] <= -273.15:
        raise ParameterError(f"{source}: temperature is below absolute zero")
    if found["c_pm"] <= 2 * found["c_sensor"]:
        raise ParameterError(f"{source}: c_pm must exceed C1 + C2")
    return found


def write(path, values, title):
    lines = [f"# {title}"]
    for name, about in SCALARS.items():
        lines.append(f"# {about}")
        lines.append(f"{name} = {values[name]:.9g}")
    for name, (_, about) in LISTS.items():
        lines.append(f"# {about}")
        lines.append(f"{name} = " + " ".join(f"{x:.9g}" for x in values[name]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
