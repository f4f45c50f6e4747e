# Raw file writer for test inputs

import numpy as np


def write_raw(path, plotname, names, columns, binary=True):
    """Write vectors in the ngspice raw format; the first column is the scale."""
    data = np.column_stack(columns)
    is_complex = np.iscomplexobj(data)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: test input", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]

    # Write the values block
    if binary:
        lines.append("Binary:")
        body = np.ascontiguousarray(data.astype(complex if is_complex else float)).tobytes()
        path.write_bytes(("\n".join(lines) + "\n").encode() + body)
        return path
    lines.append("Values:")
    text = "{0.real:.15e},{0.imag:.15e}" if is_complex else "{0:.15e}"
    for point, row in enumerate(data):
        lines.append(f" {point}\t" + "\n\t".join(text.format(value) for value in row) + "\n")
    path.write_text("\n".join(lines) + "\n")
    return path
