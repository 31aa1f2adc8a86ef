"""Switch ordering and phase sequence from the spin bench's enable waveforms."""
from pathlib import Path

# first running clock edge of the bench, where phase 0 of frame 0 starts
T_RUN = 25e-6

# offsets in us from the start of the run, frame 1
RISING = [
    (50.0, ["ebh1", "ebl3", "esa", "lva0", "rref0", "rref2", "rref3", "th"],
     ["ebh2", "ebl4", "esb", "rsn2", "rsn3", "az"], [("rref0", "lva0")]),
    (60.0, ["ebh2", "ebl4", "esb", "lva1", "rref1", "az"],
     ["ebh3", "ebl1", "esa", "lref0", "rsn0", "lref1", "rsn1"], [("rref1", "lva1")]),
    (70.0, ["ebh3", "ebl1", "esa", "rsn0", "rsn1", "rsn2", "lva2"],
     ["ebh4", "ebl2", "esb", "rref0", "rref1", "lref2", "rref2"], [("rsn2", "lva2")]),
    (80.0, ["ebh4", "ebl2", "esb", "lva3", "rsn3"],
     ["ebh1", "ebl3", "esa", "lref3", "rref3", "th"], [("rsn3", "lva3")]),
]
FALLING = [
    (55.0, ["lref1"], ["lva1"]),
    (65.0, ["lref2"], ["lva2"]),
    (75.0, ["lref3"], ["lva3"]),
    (85.0, ["lref0"], ["lva0"]),
]
MATRIX = {"ebh1", "ebh2", "ebh3", "ebh4", "ebl1", "ebl2", "ebl3", "ebl4", "esa", "esb"}
SIGNALS = sorted(MATRIX | {f"{kind}{k}" for kind in ("lva", "lref", "rref", "rsn") for k in range(4)} | {"az", "th"})


def read_table(path):
    lines = Path(path).read_text().split("\n")
    header = [name.removeprefix("v(").removesuffix(")").rsplit(".", 1)[-1] for name in lines[0].split()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no 'time' header")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        for name, field in zip(header, fields):
            columns[name].append(float(field))
    if not columns["time"]:
        raise ValueError(f"{path}: no samples")
    return columns


def crossing(time, values, level, rising, after, before):
    """First time in (after, before) where values cross level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if time[index - 1] >= before:
            break
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            share = (level - low) / (high - low)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return None


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"no sample at {moment * 1e6:.3f} us")


def phase_faults(columns, t_run, vddd, frames=3):
    """Phases, sampled mid-phase over the first frames, that are not the one expected alone."""
    missing = [f"ph{k}" for k in range(4) if f"ph{k}" not in columns]
    if missing:
        raise ValueError(f"signals missing: {missing}")
    faults = 0
    for index in range(4 * frames):
        moment = t_run + (10 * index + 5) * 1e-6
        high = [k for k in range(4) if value_at(columns["time"], columns[f"ph{k}"], moment) > vddd / 2]
        faults += high != [index % 4]
    return faults


def ordering(columns, t_run, vdd, vddd):
    time = columns["time"]
    missing = [name for name in SIGNALS + ["clk"] if name not in columns]
    if missing:
        raise ValueError(f"signals missing: {missing}")

    def when(name, rising, edge):
        found = crossing(time, columns[name], vdd / 2, rising, edge, edge + 2e-6)
        if found is None:
            raise ValueError(f"{name} does not {'rise' if rising else 'fall'} within 2 us of {edge * 1e6:.3f} us")
        return found

    gaps, delays, orders = [], [], []
    for offset, opening, closing, plate_pairs in RISING:
        nominal = t_run + offset * 1e-6
        edge = crossing(time, columns["clk"], vddd / 2, True, nominal - 1e-6, nominal + 1e-6)
        if edge is None:
            raise ValueError(f"no rising clock edge near {offset} us")
        opened = {name: when(name, False, edge) for name in opening}
        closed = {name: when(name, True, edge) for name in closing}
        gaps.append(min(closed.values()) - max(opened.values()))
        delays.append(min(min(t for n, t in opened.items() if n in MATRIX),
                          min(t for n, t in closed.items() if n in MATRIX)) - edge)
        orders.extend(opened[top] - opened[bottom] for bottom, top in plate_pairs)
    for offset, opening, closing in FALLING:
        nominal = t_run + offset * 1e-6
        edge = crossing(time, columns["clk"], vddd / 2, False, nominal - 1e-6, nominal + 1e-6)
        if edge is None:
            raise ValueError(f"no falling clock edge near {offset} us")
        opened = [when(name, False, edge) for name in opening]
        closed = [when(name, True, edge) for name in closing]
        gaps.append(min(closed) - max(opened))
    return min(gaps) * 1e9, min(delays) * 1e9, min(orders) * 1e9
