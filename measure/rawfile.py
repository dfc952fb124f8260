"""ngspice ASCII raw files"""

import numpy as np

from measure.measure import MeasureError


def read_raw(path):
    """Return (plot name, {vector name: array}, {vector name: type}) of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error

    # header
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if "Binary" in header or index >= len(lines) or lines[index].strip() != "Variables:":
        raise MeasureError(f"{path}: not an ASCII raw file")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header without variable or point count") from error
    complex_values = "complex" in header.get("Flags", "")

    # variables
    names, types = [], {}
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
        types[fields[1].lower()] = fields[2]
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasureError(f"{path}: variable list does not match its count")

    # values, one field a line, the first of each point behind its index
    fields = [field for line in lines[index + 1:] for field in line.split()]
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} value fields, expected {points * (count + 1)}")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    try:
        for point in range(points):
            row = fields[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise MeasureError(f"{path}: point {point} is out of order")
            for column, text in enumerate(row[1:]):
                if complex_values:
                    real, _, imag = text.partition(",")
                    table[point, column] = complex(float(real), float(imag))
                else:
                    table[point, column] = float(text)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")
    return header.get("Plotname", ""), {name: table[:, i] for i, name in enumerate(names)}, types
