"""Writes ngspice binary raw files for the tests."""

import numpy as np


def write(path, plots):
    """plots: list of (plotname, {name: values}); the first vector is the scale. Complex values make a complex plot."""
    with open(path, "wb") as handle:
        for name, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[key]) for key in names]
            complex_plot = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])
            header = [f"Title: test case", "Date: none", f"Plotname: {name}",
                      f"Flags: {'complex' if complex_plot else 'real'}", f"No. Variables: {len(names)}", f"No. Points: {points}",
                      "Variables:"]
            header += [f"\t{index}\t{key}\t{'frequency' if index == 0 and complex_plot else 'voltage'}" for index, key in enumerate(names)]
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            table = np.stack(columns, axis=1)
            if complex_plot:
                table = np.stack([table.real, table.imag], axis=2)
            handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
