"""Writer of ngspice raw files (binary or ASCII) for the tests."""

import numpy as np


def write_raw(path, axis_name, axis, vectors, binary=True, title="alnis test", plotname=None):
    """Write one plot. vectors maps ngspice names such as v(outp) to arrays; complex ones make an AC plot."""
    axis = np.asarray(axis, dtype=float)
    columns = [np.asarray(vector) for vector in vectors.values()]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    if axis_name == "frequency":
        plotname, axis_type = plotname or "AC Analysis", "frequency grid=3"
    else:
        plotname, axis_type = plotname or "Transient Analysis", "time"

    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(columns) + 1}",
        f"No. Points: {len(axis)}",
        "Variables:",
        f"\t0\t{axis_name}\t{axis_type}",
    ]
    for index, name in enumerate(vectors, start=1):
        kind = "current" if name.lower().startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    table = np.column_stack([axis] + columns)
    if complex_data:
        table = table.astype(complex)

    if binary:
        lines.append("Binary:")
        header = ("\n".join(lines) + "\n").encode("ascii")
        if complex_data:
            body = np.column_stack([table.real, table.imag]).reshape(len(axis), 2, -1)
            body = body.transpose(0, 2, 1).astype("<f8").tobytes()
        else:
            body = table.astype("<f8").tobytes()
        with open(path, "wb") as handle:
            handle.write(header + body)
        return

    lines.append("Values:")
    for point, row in enumerate(table):
        for index, value in enumerate(row):
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
