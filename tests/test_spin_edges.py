import pytest

import spin_edges

VDD = 3.3
VDDD = 1.2
T_RUN = 25e-6


def enable_table(close_delay=150e-9, open_delay=5e-9, matrix_extra=80e-9, swap=None):
    """Synthetic enables that switch at fixed delays after each clock edge of frame 1."""
    start, stop = T_RUN + 45e-6, T_RUN + 88e-6
    states = {name: 0.0 for name in spin_edges.SIGNALS}
    events = []
    for offset, opening, closing, _ in spin_edges.RISING:
        edge = T_RUN + offset * 1e-6
        for name in opening:
            extra = matrix_extra if name in spin_edges.MATRIX else (20e-9 if name.startswith("lva") else 0)
            events.append((edge + open_delay + extra, name, 0.0))
        for name in closing:
            extra = matrix_extra if name in spin_edges.MATRIX else 0
            events.append((edge + close_delay + extra, name, VDD))
    for offset, opening, closing in spin_edges.FALLING:
        edge = T_RUN + offset * 1e-6
        for name in opening:
            events.append((edge + open_delay, name, 0.0))
        for name in closing:
            events.append((edge + close_delay, name, VDD))
    if swap:
        events = [(time + (swap[1] if name == swap[0] else 0), name, level) for time, name, level in events]
    # each enable starts at the opposite of its first move
    first = {}
    for time, name, level in sorted(events):
        first.setdefault(name, level)
    for name, level in first.items():
        states[name] = VDD - level
    times = sorted({start, stop} | {time for time, _, _ in events} | {time + 1e-9 for time, _, _ in events}
                   | {T_RUN + k * 5e-6 + d for k in range(9, 18) for d in (-1e-9, 1e-9)})
    columns = {"time": [], "clk": []}
    columns.update({name: [] for name in spin_edges.SIGNALS})
    pending = sorted(events)
    for time in times:
        while pending and pending[0][0] < time:
            _, name, level = pending.pop(0)
            states[name] = level
        columns["time"].append(time)
        phase = ((time - T_RUN) % 10e-6) < 5e-6
        columns["clk"].append(VDDD if phase else 0.0)
        for name in spin_edges.SIGNALS:
            columns[name].append(states[name])
    return columns


def test_known_delays():
    gap, delay, order = spin_edges.ordering(enable_table(), T_RUN, VDD, VDDD)
    # closings at 150 ns (+80 ns matrix), openings at 5 ns (+80 matrix, +20 lva)
    assert gap == pytest.approx(150 - 85, abs=2)
    assert delay == pytest.approx(85, abs=2)
    assert order == pytest.approx(20, abs=2)


def test_late_opening_reduces_gap():
    gap, _, _ = spin_edges.ordering(enable_table(swap=("rsn3", 200e-9)), T_RUN, VDD, VDDD)
    assert gap < 0


def test_top_plate_first_is_negative():
    _, _, order = spin_edges.ordering(enable_table(swap=("rref1", 100e-9)), T_RUN, VDD, VDDD)
    assert order < 0


def test_missing_signal_fails():
    columns = enable_table()
    del columns["az"]
    with pytest.raises(ValueError):
        spin_edges.ordering(columns, T_RUN, VDD, VDDD)


def test_switch_that_never_moves_fails():
    columns = enable_table()
    columns["ebh2"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError):
        spin_edges.ordering(columns, T_RUN, VDD, VDDD)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "spin_edges.txt"
    path.write_text("time v(clk)\n1e-6 0.0\n2e-6\n")
    with pytest.raises(ValueError):
        spin_edges.read_table(path)
    path.write_text("")
    with pytest.raises(ValueError):
        spin_edges.read_table(path)


def test_reads_ngspice_header(tmp_path):
    path = tmp_path / "spin_edges.txt"
    path.write_text(" time v(clk) v(xfe.ebh1)\n 1e-6 0.0 3.3\n 2e-6 1.2 0.0\n")
    columns = spin_edges.read_table(path)
    assert columns["ebh1"] == [3.3, 0.0]


def phase_table(order=(0, 1, 2, 3), frames=3):
    """One-hot phases that follow order, a 10 us phase each from T_RUN, switching 50 ns after the edge."""
    columns = {"time": [0.0]}
    columns.update({f"ph{k}": [0.0] for k in range(4)})
    for index in range(4 * frames):
        for moment in (T_RUN + index * 10e-6 + 50e-9, T_RUN + (index + 1) * 10e-6):
            columns["time"].append(moment)
            for k in range(4):
                columns[f"ph{k}"].append(VDDD if k == order[index % 4] else 0.0)
    return columns


def test_phases_in_order_have_no_fault():
    assert spin_edges.phase_faults(phase_table(), T_RUN, VDDD) == 0


def test_skipped_phase_counts_once_a_frame():
    assert spin_edges.phase_faults(phase_table((0, 1, 2, 2)), T_RUN, VDDD) == 3


def test_two_phases_at_once_is_a_fault():
    columns = phase_table()
    columns["ph1"] = [VDDD] * len(columns["time"])
    assert spin_edges.phase_faults(columns, T_RUN, VDDD) == 9


def test_missing_phase_or_short_run_fails():
    columns = phase_table()
    del columns["ph3"]
    with pytest.raises(ValueError):
        spin_edges.phase_faults(columns, T_RUN, VDDD)
    with pytest.raises(ValueError):
        spin_edges.phase_faults(phase_table(frames=2), T_RUN, VDDD)
