import sys
from pathlib import Path

import numpy as np
import pytest

from coda_ramp import delay_tables

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import delay_records as records  # noqa: E402

DELAYS = (0.4e-9, 0.9e-9, 1.2e-9, 0.6e-9, 0.5e-9, 0.7e-9, 1.0e-9)


# comparator sweep

@pytest.mark.parametrize("rate", delay_tables.RATES)
def test_known_delays_and_slope_at_every_rate(rate):
    rows = delay_tables.level_delays(records.sweep(DELAYS, rate), rate)
    assert [row["held_v"] for row in rows] == list(delay_tables.LEVELS)
    for row, expected in zip(rows, DELAYS):
        assert row["delay_ns"] == pytest.approx(expected * 1e9, abs=0.01)
        assert row["ramp_mv_per_cycle"] == pytest.approx(rate * 1.4706, rel=1e-3)


def test_crossing_phase_follows_the_ramp():
    rows = delay_tables.level_delays(records.sweep(DELAYS, 1.0), 1.0)
    for row in rows:
        crossing = (row["held_v"] - 0.08) / delay_tables.NOMINAL_SLOPE
        assert row["crossing_phase"] == pytest.approx((crossing % records.PERIOD) / records.PERIOD, abs=0.01)


def test_swapped_preamp_output_fails():
    with pytest.raises(ValueError):
        delay_tables.level_delays(records.sweep(DELAYS, 1.0, sign=-1.0), 1.0)


@pytest.mark.parametrize("simulated, named", [(2.0, 1.0), (1.0, 2.0), (0.5, 1.0)])
def test_record_at_another_rate_fails(simulated, named):
    with pytest.raises(ValueError, match="nominal rate"):
        delay_tables.level_delays(records.sweep(DELAYS, simulated), named)


def test_missing_held_node_fails():
    table = records.sweep(DELAYS, 1.0)
    del table["v(hold)"]
    with pytest.raises(ValueError, match="hold"):
        delay_tables.level_delays(table, 1.0)


def test_record_that_stops_before_the_last_level_fails():
    table = records.sweep(DELAYS, 1.0)
    keep = table["time"] < (0.38 - 0.08) / delay_tables.NOMINAL_SLOPE
    with pytest.raises(ValueError):
        delay_tables.level_delays({name: values[keep] for name, values in table.items()}, 1.0)


def phase_rows(delays_by_shift):
    rows = []
    for shift, delays in delays_by_shift.items():
        rows += [{"rate": 1.0, "held_v": level, "clock_shift": shift, "delay_ns": delay}
                 for level, delay in zip((0.1, 0.4), delays)]
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_phase_mean_range_and_spread_in_both_orders(order):
    delays = {0.0: (1.2, 0.9), 0.25: (1.0, 0.7), 0.5: (1.4, 1.0), 0.75: (1.0, 0.6)}
    rows = phase_rows(dict(list(delays.items())[::order]))
    found = delay_tables.over_phase(rows)
    assert found[(1.0, 0.1)] == pytest.approx((1.15, 1.0, 1.4))
    assert found[(1.0, 0.4)] == pytest.approx((0.8, 0.6, 1.0))
    assert delay_tables.spread(rows[::order]) == pytest.approx({1.0: 0.35})


# latch sweep

def test_known_latch_delays_at_every_edge():
    rows = delay_tables.latch_table(records.latch_sweep())
    assert len(rows) == len(delay_tables.COMMON_MODES) * 2 * len(delay_tables.OVERDRIVES_MV)
    for row in rows:
        assert row["delay_ns"] == pytest.approx(records.latch_delay_ns(row["overdrive_mv"]), abs=0.002)
        assert row["latch_input_mv"] == pytest.approx(12.0 * row["overdrive_mv"], rel=1e-3)
    rising = [row["delay_ns"] for row in rows if row["overdrive_mv"] == 1.0]
    falling = [row["delay_ns"] for row in rows if row["overdrive_mv"] == -1.0]
    assert np.array(rising) - np.array(falling) == pytest.approx(0.02, abs=0.002)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_overdrive_off_the_schedule_fails(scale):
    with pytest.raises(ValueError, match="overdrive"):
        delay_tables.latch_table(records.latch_sweep(scale=scale))


def test_inverted_cmp_fails():
    with pytest.raises(ValueError, match="already"):
        delay_tables.latch_table(records.latch_sweep(invert=True))


def test_edge_without_a_decision_fails():
    with pytest.raises(ValueError):
        delay_tables.latch_table(records.latch_sweep(skip_edge=6))


def test_record_short_of_the_last_edge_fails():
    with pytest.raises(ValueError, match="edges"):
        delay_tables.latch_table(records.latch_sweep(edges=len(delay_tables.SCHEDULE_MV) - 1))


def test_copy_at_another_common_mode_fails():
    table = records.latch_sweep(common_modes={"lo": 0.10, "mid": 0.30, "hi": 0.40})
    with pytest.raises(ValueError, match="mid"):
        delay_tables.latch_table(table)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_latch_delay_in_both_orders(order):
    rows = [{"common_mode_v": 0.1, "overdrive_mv": 1.0, "delay_ns": 0.39},
            {"common_mode_v": 0.4, "overdrive_mv": 1.0, "delay_ns": 0.41},
            {"common_mode_v": 0.4, "overdrive_mv": -1.0, "delay_ns": 0.45},
            {"common_mode_v": 0.1, "overdrive_mv": -0.1, "delay_ns": 0.52},
            {"common_mode_v": 0.25, "overdrive_mv": 0.1, "delay_ns": 0.50}][::order]
    worst = delay_tables.worst_latch(rows)
    assert list(worst) == [0.1, 1.0]
    assert worst[1.0]["delay_ns"] == 0.45 and worst[1.0]["overdrive_mv"] == -1.0
    assert worst[0.1]["delay_ns"] == 0.52 and worst[0.1]["common_mode_v"] == 0.1


# run folders and tables

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("runs")
    folder = delay_tables.run_folder(root, "comparator_sweep", "tt")
    folder.mkdir(parents=True)
    for rate in delay_tables.RATES:
        for shift in delay_tables.SHIFTS:
            record = records.sweep(DELAYS, rate, step=40e-12)
            records.write_wrdata(folder / delay_tables.sweep_file(rate, shift), record)
    folder = delay_tables.run_folder(root, "latch_sweep", "tt")
    folder.mkdir(parents=True)
    records.write_wrdata(folder / delay_tables.LATCH_FILE, records.latch_sweep())
    return root


@pytest.fixture
def bench(monkeypatch):
    found = {0.1: 0.41, 0.2: 1.21, 0.3: 0.51, 0.4: 1.01}
    monkeypatch.setattr(delay_tables, "bench_delays", lambda folder: found)
    return found


def test_tables_written_from_run_folders(runs, bench, tmp_path):
    delay_tables.write_tables(delay_tables.collect(runs, ("tt",)), tmp_path)
    table = delay_tables.read_csv(tmp_path / "comparator_delay_tt.csv", delay_tables.COMPARATOR_COLUMNS)
    assert table["delay_ns"].size == len(delay_tables.LEVELS) * len(delay_tables.RATES) * len(delay_tables.SHIFTS)
    nominal = (table["rate"] == 1.0) & (table["clock_shift"] == 0.0)
    assert table["held_v"][nominal] == pytest.approx(delay_tables.LEVELS)
    assert table["delay_ns"][nominal] == pytest.approx(np.array(DELAYS) * 1e9, abs=0.01)

    latch = delay_tables.read_csv(tmp_path / "latch_delay_tt.csv", delay_tables.LATCH_COLUMNS)
    assert latch["delay_ns"][latch["overdrive_mv"] == -10.0] == pytest.approx(0.30, abs=0.002)
    summary = (tmp_path / "summary.md").read_text()
    assert "| 0.20 | 1.210 | 1.200 | 1.200 |" in summary


def test_missing_sweep_file_fails_and_writes_nothing(runs, bench, tmp_path):
    missing = delay_tables.run_folder(runs, "comparator_sweep", "tt") / delay_tables.sweep_file(2.0, 0.75)
    kept = missing.read_bytes()
    missing.unlink()
    try:
        assert delay_tables.main(["write", str(tmp_path / "tables"), "--runs", str(runs)]) == 1
    finally:
        missing.write_bytes(kept)
    assert not (tmp_path / "tables").exists()


def test_garbled_latch_record_fails(runs, bench, tmp_path):
    path = delay_tables.run_folder(runs, "latch_sweep", "tt") / delay_tables.LATCH_FILE
    kept = path.read_text()
    lines = kept.splitlines()
    lines[200] = lines[200].replace(lines[200].split()[3], "garbled")
    path.write_text("\n".join(lines) + "\n")
    try:
        with pytest.raises(ValueError, match="not a number"):
            delay_tables.collect(runs, ("tt",))
    finally:
        path.write_text(kept)


def test_missing_comparator_bench_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        delay_tables.bench_delays(tmp_path)


def test_figures_need_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert delay_tables.main(["figures", "latch_sweep"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("text, match", [
    ("# header\nheld_v,rate\n0.1,1\n", "delay_ns"),
    ("held_v,rate,delay_ns\n0.1,1,fast\n", "not numeric"),
    ("held_v,rate,delay_ns\n0.1,1\n", "values"),
    ("held_v,rate,delay_ns\n0.1,1,nan\n", "finite"),
    ("held_v,rate,delay_ns\n", "no rows"),
])
def test_garbled_table_fails(tmp_path, text, match):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        delay_tables.read_csv(path, ("held_v", "rate", "delay_ns"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        delay_tables.read_csv(tmp_path / "absent.csv", ("held_v",))


# datasheet plots

def test_delay_plot_needs_every_corner(runs, bench, tmp_path):
    from coda_ramp import plot_datasheet

    delay_tables.write_tables(delay_tables.collect(runs, ("tt",)), tmp_path)
    levels, mean, low, high = plot_datasheet.nominal_delays(tmp_path, "tt")
    assert levels == pytest.approx(delay_tables.LEVELS)
    assert mean == pytest.approx(np.array(DELAYS) * 1e9, abs=0.01)
    assert np.all(low <= mean) and np.all(mean <= high)
    with pytest.raises(ValueError, match="no such"):
        plot_datasheet.delay_plot(tmp_path, tmp_path / "delay.png", "title")


def test_ramp_plot_fails_on_a_short_sweep(tmp_path):
    from coda_ramp import plot_datasheet

    folder = tmp_path / "tt"
    folder.mkdir()
    voltage = np.arange(0.08, 0.30, 0.005)
    records.write_wrdata(folder / "ramp.txt", {"v(ramp)": voltage, "iramp": 2.5e-6 - 1e-9 * voltage})
    with pytest.raises(ValueError, match="not over"):
        plot_datasheet.ramp_sweep(tmp_path, "tt")
    with pytest.raises(ValueError, match="no such"):
        plot_datasheet.ramp_sweep(tmp_path, "slow")
