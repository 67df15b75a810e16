"""Raw files for the tests, written as ngspice writes a transient."""

from pathlib import Path

import numpy as np


def write_transient(path, time, voltages, title="test"):
    """Binary raw file of a transient's node voltages, with time as its first vector."""
    names = ["time", *voltages]
    lines = [f"Title: * {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([time, *voltages.values()])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
