"""Writes the loop records that tests/test_loop_post.py reads."""
from pathlib import Path

import numpy as np

PERIOD = 125e-9
HERE = Path(__file__).resolve().parent
VCM = 0.6

# per cycle: V2 at the fall of P1, elements selected at the fall of P2, residue, gate common modes as PL rises
V2 = [0.010, -0.020, 0.035, 0.000, -0.045, 0.015, 0.020, -0.005]
COUNT = [15, 15, 16, 15, 13, 15, 15, 15]
RESIDUE = [0.08, -0.16, 0.00, 0.00, 0.01, 0.13, 0.16, -0.04]
COMMON1 = [0.0, -0.001, 0.002, -0.0015, 0.001, 0.0, 0.0005, 0.0]
COMMON30 = [0.0, 0.0015, -0.0045, 0.002, 0.0, 0.001, -0.003, 0.0]


def instants(cycles):
    """Corners of every piece of the waveforms, and a point each side of every step."""
    marks = [0.0, 1e-9, 55.5e-9, 56.5e-9, 57.5e-9, 57.7e-9, 58.3e-9, 58.5e-9, 60e-9, 61e-9, 62.4e-9, 62.6e-9,
             90e-9, 120.5e-9, 121.5e-9, 122.1e-9, 122.3e-9, 123.6e-9, 123.8e-9]
    times = [n * PERIOD + m for n in range(cycles) for m in marks]
    return np.array(times + [cycles * PERIOD])


def record(v2, count, residue, common1, common30, code_lag=0, both=None):
    """A record that holds each cycle's values at the instants where the post script reads them.

    code_lag delays CODE by that many cycles, and both = (cycle, element) puts that element on both references
    from 90 ns in that cycle's phase 2.
    """
    cycles = len(v2)
    time = instants(cycles)
    cycle = np.minimum(np.floor(time / PERIOD).astype(int), cycles - 1)
    picoseconds = np.round((time - cycle * PERIOD) * 1e12)

    def held(values, start, stop, outside):
        inside = (picoseconds >= start) & (picoseconds <= stop)
        return np.where(inside, np.asarray(values, dtype=float)[cycle], outside)

    # V2 and the residue are wrong outside their reading windows
    difference = held(v2, 0, 55500, -1.0)
    columns = {"time": time, "v2p": 0.6 + difference / 2, "v2n": 0.6 - difference / 2}
    difference = held(residue, 120500, 121500, 0.5)
    columns["resp"] = 0.6 + difference / 2
    columns["resn"] = 0.6 - difference / 2

    # selections rotated by the count so far, from 62.5 ns to the latch's opening at 123.7 ns, none in between
    count = np.asarray(count, dtype=int)
    pointer = np.concatenate([[0], np.cumsum(count)[:-1]]) % 30
    selected = (picoseconds >= 62500) & (picoseconds <= 123700)
    for k in range(1, 31):
        place = (k - 1 - pointer[cycle]) % 30
        columns[f"s{k}"] = np.where(selected & (place < count[cycle]), 1.2, 0.0)
        columns[f"sb{k}"] = 1.2 - columns[f"s{k}"]
    if both is not None:
        shorted = (cycle == both[0]) & (picoseconds >= 90000) & (picoseconds <= 123700)
        for name in (f"s{both[1]}", f"sb{both[1]}"):
            columns[name] = np.where(shorted, 1.2, columns[name])

    # CODE registered at the fall of P2 and settled by 122.2 ns
    owner = np.where(picoseconds >= 122200, cycle, cycle - 1) - code_lag
    code = np.where(owner >= 0, count[np.clip(owner, 0, cycles - 1)], 0)
    for bit in range(5):
        columns[f"code{bit}"] = np.where((code >> bit) & 1, 1.2, 0.0)

    columns["vdd"] = np.full(time.size, 1.2)
    columns["ivdd"] = np.full(time.size, -1e-3)
    columns["vrefp"] = np.full(time.size, 0.85)
    columns["ivrefp"] = np.full(time.size, 0.5e-3)
    columns["vrefn"] = np.full(time.size, 0.35)
    columns["ivrefn"] = np.full(time.size, -0.2e-3)
    columns["vcm"] = np.full(time.size, VCM)
    # delivers 0.3 mA and sinks 0.1 mA by turns, changing at 62.5 ns
    turn = np.where(picoseconds >= 62500, cycle, cycle - 1)
    columns["ivcm"] = np.where(turn % 2 == 0, -0.3e-3, 0.1e-3)
    columns["vcmi"] = np.full(time.size, 0.2)
    columns["ivcmi"] = np.zeros(time.size)

    # common mode held from 57.7 to 58.3 ns and 50 mV lower elsewhere in the decision, on all four gates
    # lifted 8 mV by their switches; the reference pair takes the lift and the dip but not the common mode
    dip = (picoseconds > 57500) & (picoseconds < 57700) | (picoseconds > 58300) & (picoseconds < 61000)
    lift = 0.008 - np.where(dip, 0.05, 0.0)
    for k, common in ((1, common1), (30, common30)):
        shift = held(common, 57700, 58300, 0.0)
        signal = 0.1 * (k - 15.5) / 15
        reference = 0.5 * (k - 15.5) / 15
        columns[f"gatep{k}"] = VCM + lift + shift + signal / 2
        columns[f"gaten{k}"] = VCM + lift + shift - signal / 2
        columns[f"gaterefp{k}"] = VCM + lift + reference / 2
        columns[f"gaterefn{k}"] = VCM + lift - reference / 2
    return columns


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9g")


def main():
    columns = record(V2, COUNT, RESIDUE, COMMON1, COMMON30)
    write(HERE / "loop_known.txt", columns)

    lines = (HERE / "loop_known.txt").read_text().splitlines()
    garbled = lines[:40] + [lines[40].replace(lines[40].split()[3], "1.2.3", 1)] + lines[41:]
    (HERE / "loop_garbled.txt").write_text("\n".join(garbled) + "\n")
    truncated = lines[:60] + [" ".join(lines[60].split()[:-5])]
    (HERE / "loop_truncated.txt").write_text("\n".join(truncated) + "\n")
    write(HERE / "loop_no_gate.txt", {name: values for name, values in columns.items() if name != "gaten30"})
    write(HERE / "loop_both_references.txt", record(V2, COUNT, RESIDUE, COMMON1, COMMON30, both=(3, 7)))
    write(HERE / "loop_code_late.txt", record(V2, COUNT, RESIDUE, COMMON1, COMMON30, code_lag=1))


if __name__ == "__main__":
    main()
