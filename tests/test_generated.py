"""Committed generated files equal what their generators write now."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_array_netlist_is_current():
    done = subprocess.run([sys.executable, "-m", "brace.array", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_array_holds_255_separate_units_in_19_sections():
    from brace.array import SECTION_UNITS
    text = (ROOT / "spice" / "brace_array.spice").read_text()
    units = [line.split()[4] for line in text.splitlines() if line.startswith("XS") and line.endswith("brace_unit")]
    assert len(units) == 255 == sum(SECTION_UNITS)
    for section, count in enumerate(SECTION_UNITS):
        assert units.count(f"S{section}") == count


def test_bench_stimulus_is_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "stimulus.py"), "--folder", str(tmp_path)], check=True)
    for path in tmp_path.iterdir():
        assert path.read_text() == (ROOT / "benches" / path.name).read_text(), f"{path.name} is stale; rerun benches/stimulus.py"


def test_walk_reads_each_index_while_it_is_held():
    sys.path.insert(0, str(ROOT / "benches"))
    import numpy as np
    from stimulus import WALK_EDGE_NS, walk, walk_instants

    count = 6
    line = next(line for line in walk(count).splitlines() if line.startswith("VCODE"))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = np.array([float(value.rstrip("n")) * 1e-9 for value in values[0::2]])
    index = np.array([float(value) for value in values[1::2]])
    assert np.all(np.diff(times) > 0)
    instants = np.array(walk_instants(count))
    assert np.allclose(np.interp(instants, times, index), np.arange(count))
    # the reading waits well past the move into the index it reads
    starts = np.array([times[index == k][0] for k in range(count)])
    assert np.all(instants - starts > 100 * WALK_EDGE_NS * 1e-9)


def test_walk_holds_the_all_off_state_after_full_scale():
    sys.path.insert(0, str(ROOT / "benches"))
    from stimulus import WALK_HOLD, WALK_PERIOD_NS, walk_instants

    instants = walk_instants(258)
    gaps = [round((later - earlier) * 1e9) for earlier, later in zip(instants, instants[1:])]
    assert gaps[255] == WALK_HOLD[256] * WALK_PERIOD_NS == 2000
    assert set(gaps[:255]) == set(gaps[256:]) == {WALK_PERIOD_NS}


def test_walk_readings_refuse_a_record_that_ends_early(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import pytest
    from stimulus import walk_instants, walk_readings

    instants = walk_instants(3)
    table = tmp_path / "walk.txt"
    rows = [(0.0, 0.0), (instants[1], 1.0)]
    table.write_text(" time v(vout)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows))
    with pytest.raises(ValueError, match="before the last reading"):
        walk_readings(table, 3)
    rows.append((instants[2] + 1e-9, 2.0))
    table.write_text(" time v(vout)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows))
    assert walk_readings(table, 2)[1] == 1.0
