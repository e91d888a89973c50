import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(cell) for cell in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows and header differ in width")
    if np.any(~np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        matches = [i for i, label in enumerate(header) if label.lower() == name.lower()]
        if len(matches) != 1:
            raise ValueError(f"{path}: column {name} is missing")
        columns[name] = table[:, matches[0]]
    return columns


def sample(time, values, instants):
    """Values at the given instants, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the simulated time")
    return np.interp(instants, time, np.asarray(values, dtype=float))


def logic_bits(levels, vdd, margin=0.2):
    """Logic levels read at a sampling instant; a level near the middle is an error."""
    levels = np.asarray(levels, dtype=float) / vdd
    if np.any((levels > margin) & (levels < 1 - margin)):
        raise ValueError("a logic level was sampled between the rails")
    return (levels > 0.5).astype(int)


def codes_from_bits(bit2, bit1, bit0):
    return 4 * np.asarray(bit2) + 2 * np.asarray(bit1) + np.asarray(bit0)
