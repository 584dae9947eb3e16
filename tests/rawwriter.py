"""Writes small ngspice-style raw files for the tests."""

import numpy as np


def write(path, waves, binary=True):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([waves[name] for name in names])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f"{index}\t{row[0]:.12e}")
            rows += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(rows) + "\n")
