# Synthetic raw file writer

import numpy as np


def variable_type(name):
    return name if name in ("time", "frequency") else "voltage"


def write_raw(path, plots, binary=True):
    with open(path, "wb") as stream:
        for plot_name, vectors in plots:
            names = list(vectors)
            columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
            is_complex = any(np.iscomplexobj(column) for column in columns)
            points = len(columns[0])

            # Write the header as ngspice does
            lines = [
                "Title: synthetic",
                "Date: none",
                f"Plotname: {plot_name}",
                f"Flags: {'complex' if is_complex else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {points}",
                "Variables:",
            ]
            lines += [f"\t{index}\t{name}\t{variable_type(name)}" for index, name in enumerate(names)]
            lines.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))

            table = np.column_stack(columns).astype(complex if is_complex else float)
            if binary:
                if is_complex:
                    table = np.stack([table.real, table.imag], axis=-1)
                stream.write(table.astype("<f8").tobytes())
                continue

            # Write one line per value, the index on the first
            for index, row in enumerate(table):
                for column, value in enumerate(row):
                    text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    stream.write(f"{index if column == 0 else ''}\t{text}\n".encode("ascii"))
                stream.write(b"\n")
