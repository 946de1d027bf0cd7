import numpy as np


def write_wrdata(path, columns):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names) + " "]
    lines += ["".join(f" {value:.9e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path
