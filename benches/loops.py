"""Loop gains of the integrator, the hold stage, their CMFB and the Gm stage.

Each group of fixtures runs as a deck of its own, because ngspice found no
operating point for all of them together at ss, 3.0 V, 125 C and needed gmin
stepping at typical, while each group alone converges at once.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasureError
from benches.noise import run_deck

BENCHES = Path(__file__).resolve().parent
GROUPS = ("integrator", "hold", "gm")
COLUMNS = ("re_int", "im_int", "re_int_cm", "im_int_cm", "re_hold", "im_hold", "re_hold_cm", "im_hold_cm",
           "re_gm", "im_gm", "re_gm_cm", "im_gm_cm", "re_open", "im_open")


def deck(group, header, netlist):
    common = (BENCHES / "loops_common.sp").read_text()
    fixture = (BENCHES / f"loops_{group}.sp").read_text()
    return f"loops {group}\n.include {header}\n.include {netlist}\n\n{common}\n{fixture}.end\n"


def merge(tables):
    """One table of every loop on the frequency axis that all groups share."""
    frequency = tables[0]["frequency"]
    merged = {"frequency": frequency}
    for table in tables:
        if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency):
            raise MeasureError("the groups were swept over different frequencies")
        merged.update({name: values for name, values in table.items() if name != "frequency"})
    missing = [name for name in COLUMNS if name not in merged]
    if missing:
        raise MeasureError(f"no vector {missing[0]}")
    return merged


def write(path, table):
    names = ["frequency", *COLUMNS]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def main():
    try:
        folder = Path(measure.run_folder())
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; the loops bench runs under signoff")
        tables = []
        extras = {}
        for group in GROUPS:
            text = deck(group, header, netlist)
            try:
                log = run_deck(folder, f"loops_{group}", text)
            except MeasureError as error:
                # the starting guesses that most corners need sent ngspice to
                # nan at tt with wcs passives; the group gets one more try without
                print(f"loops_{group}: {error}; tried again without its nodesets")
                free = "\n".join(line for line in text.splitlines() if not line.startswith(".nodeset"))
                log = run_deck(folder, f"loops_{group}_free", free.replace(f"loops_{group}.dat", f"loops_{group}_free.dat") + "\n")
                (folder / f"loops_{group}_free.dat").replace(folder / f"loops_{group}.dat")
            for name, value in re.findall(r"^(gm_cm_error_mv) = (\S+)", log, re.M):
                extras[name] = float(value)
            tables.append(measure.load(folder / f"loops_{group}.dat"))
        if "gm_cm_error_mv" not in extras:
            raise MeasureError("the gm group printed no gm_cm_error_mv")
        write(folder / "loops.dat", merge(tables))
        figures = measure.bench_loops(str(folder))
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: loops: {error}", file=sys.stderr)
        return 1
    for name, value in {**extras, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
