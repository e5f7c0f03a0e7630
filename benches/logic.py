import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"

# testbench, its sources and the count that it reports
TESTBENCH = ("laucap_seq_tb", ["laucap_seq_tb.sv", "laucap_seq_model.sv", "laucap_seq.sv"])
RESET_TEST = ("laucap_seq_reset_tb", ["laucap_seq_reset_tb.sv", "laucap_seq.sv"])
SHOWN = 10


class LogicError(Exception):
    pass


# simulation logs

def count(text, name):
    """The value of the one `name = N` line in a log, a whole number."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if not values:
        raise LogicError(f"the log has no line '{name} = N'")
    if len(values) > 1:
        raise LogicError(f"the log has {len(values)} lines '{name} = N'")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicError(f"'{name} = {value}' is not a count")
    return int(value)


def checked(text):
    checks = count(text, "checks")
    if checks == 0:
        raise LogicError("the simulation made no checks")
    return checks


def bench_failures(text):
    """Failures of the self-checking testbench, from its log."""
    checked(text)
    return count(text, "failures")


def reset_unknowns(text):
    """Outputs of the reset test that were x or z after reset, from its log."""
    checked(text)
    return count(text, "unknown_outputs")


def summary(text):
    """Failure messages, a few, and the coverage lines of a log."""
    lines = [line for line in text.splitlines() if line.strip() and " = " not in line and "$finish" not in line]
    failures = [line for line in lines if re.match(r"^\d+\.\d+ ns ", line)]
    return failures[:SHOWN] + [line for line in lines if line not in failures]


# simulations

def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise LogicError(f"{command[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def simulate(folder, name, sources):
    """Build one testbench with Icarus and run it; its log is returned."""
    program = folder / f"{name}.vvp"
    if program.exists():
        program.unlink()
    run(["iverilog", "-g2012", "-o", str(program), *[str(source) for source in sources]],
        folder / f"{name}.build.log")
    return run(["vvp", "-n", str(program)], folder / f"{name}.log")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder) if folder else ROOT / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    try:
        folder = run_folder()
        name, sources = TESTBENCH
        text = simulate(folder, name, [LOGIC / source for source in sources])
        failures = bench_failures(text)
        lines = [f"testbench: {checked(text)} checks"] + [f"testbench: {line}" for line in summary(text)]
        name, sources = RESET_TEST
        text = simulate(folder, name, [LOGIC / source for source in sources])
        unknowns = reset_unknowns(text)
        lines += [f"reset test: {checked(text)} checks"] + [f"reset test: {line}" for line in summary(text)]
    except (LogicError, OSError) as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"logs in {folder}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
