import numpy as np
import pytest

from coda_ramp import gmid

THERMAL = 0.02585
SLOPE = 1.3


def exponential(vgs):
    return 1e-9 * np.exp(np.abs(vgs) / (SLOPE * THERMAL))


def square_law(vgs, vt=0.4, k=2e-4):
    overdrive = np.abs(vgs) - vt
    return k * overdrive ** 2


def test_exponential_device_reads_one_over_n_ut():
    vgs = np.arange(0.0, 0.3, 0.001)
    ratio = gmid.gm_over_id(vgs, exponential(vgs))
    assert ratio[1:-1] == pytest.approx(1 / (SLOPE * THERMAL), rel=1e-3)


def test_square_law_reads_two_over_overdrive():
    vgs = np.arange(0.5, 1.0, 0.005)
    ratio = gmid.gm_over_id(vgs, square_law(vgs))
    assert ratio[1:-1] == pytest.approx(2 / (vgs[1:-1] - 0.4), rel=1e-9)


def test_pmos_signs_give_the_nmos_answer():
    vgs = np.arange(0.5, 1.0, 0.005)
    nmos = gmid.gm_over_id(vgs, square_law(vgs))
    pmos = gmid.gm_over_id(-vgs, -square_law(vgs))
    assert pmos == pytest.approx(nmos)


def test_zero_current_and_backward_sweep_raise():
    vgs = np.arange(0.5, 1.0, 0.005)
    current = square_law(vgs)
    current[5] = 0.0
    with pytest.raises(ValueError):
        gmid.gm_over_id(vgs, current)
    with pytest.raises(ValueError):
        gmid.gm_over_id(vgs[::-1], square_law(vgs)[::-1])


def smooth_device(vgs, vt=0.4, k=2e-4):
    """EKV-style interpolation, weak inversion below vt and square law above it."""
    overdrive = np.abs(vgs) - vt
    return k * (2 * SLOPE * THERMAL) ** 2 * np.log1p(np.exp(overdrive / (2 * SLOPE * THERMAL))) ** 2


def rows_of(vgs, current, vt=0.4, width=10.0):
    return gmid.characterise(vgs, current, 0.01 * current, np.full(vgs.size, vt * np.sign(vgs[-1])), width)


def test_interpolation_on_a_square_law_branch():
    vgs = np.arange(0.0, 1.3, 0.001)
    rows = rows_of(vgs, smooth_device(vgs))
    # gm/ID 8 lies near 0.25 V above vt, where the analytic ratio of the model falls through 8
    fine = np.linspace(0.5, 0.8, 300001)
    x = (fine - 0.4) / (2 * SLOPE * THERMAL)
    exact = 1 / (SLOPE * THERMAL) / (1 + np.exp(-x)) / np.log1p(np.exp(x))
    expected = fine[np.argmin(np.abs(exact - 8))]
    id_w, point = gmid.at_gm_id(rows, 8)
    assert point == pytest.approx(expected, abs=1e-3)
    assert id_w == pytest.approx(float(smooth_device(np.array([expected]))[0]) / 10, rel=5e-3)
    assert rows["gds_id"] == pytest.approx(0.01)


def test_interpolation_keeps_the_pmos_sign_and_scales_with_width():
    vgs = np.arange(0.0, 1.3, 0.001)
    nmos = rows_of(vgs, smooth_device(vgs))
    pmos = rows_of(-vgs, -smooth_device(vgs))
    wide = rows_of(vgs, smooth_device(vgs), width=20.0)
    for target in gmid.TARGETS:
        n_point, p_point, w_point = (gmid.at_gm_id(rows, target) for rows in (nmos, pmos, wide))
        assert p_point[0] == pytest.approx(n_point[0])
        assert p_point[1] == pytest.approx(-n_point[1])
        assert w_point[0] == pytest.approx(n_point[0] / 2)
    assert np.all(pmos["vt"] < 0) and np.all(nmos["vt"] > 0)
    # a higher gm/ID sits at a lower current density
    densities = [gmid.at_gm_id(nmos, target)[0] for target in gmid.TARGETS]
    assert densities == sorted(densities, reverse=True)


def test_target_above_the_weak_inversion_peak_is_not_reached():
    vgs = np.arange(0.0, 1.3, 0.001)
    rows = rows_of(vgs, smooth_device(vgs))
    assert gmid.at_gm_id(rows, 1.2 / (SLOPE * THERMAL)) is None


def test_wrong_polarity_raises():
    vgs = np.arange(0.0, 1.3, 0.001)
    with pytest.raises(ValueError):
        rows_of(vgs, smooth_device(vgs)[::-1])


def write_sweep(path, device, vgs, count=len(gmid.LENGTHS), drop=None, garble=False):
    names = ["v-sweep", "vgs"]
    for index in range(1, count + 1):
        names += [f"{gmid.instance(index, device)}[{name}]" for name in ("ids", "gds", "vth")]
    if drop:
        names.remove(drop)
    rows = []
    for value in vgs:
        row = [value, value]
        for index in range(1, count + 1):
            row += [float(smooth_device(np.array([value]))[0]) * index, 1e-7, 0.4]
        if drop:
            row = row[:-1]
        rows.append(" ".join(f"{number:.9e}" for number in row))
    if garble:
        rows[3] = rows[3].replace("e", "x", 1)
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_parse_reads_every_instance(tmp_path):
    vgs = np.arange(0.0, 1.2, 0.01)
    path = write_sweep(tmp_path / "sweep.txt", "nmos", vgs)
    sweep, columns = gmid.parse_sweep(path, "nmos")
    assert sweep == pytest.approx(vgs)
    assert sorted(columns) == list(range(1, len(gmid.LENGTHS) + 1))
    ids, gds, vth = columns[3]
    assert ids == pytest.approx(3 * smooth_device(vgs))


def test_parse_raises_on_missing_garbled_or_short_file(tmp_path):
    vgs = np.arange(0.0, 1.2, 0.01)
    with pytest.raises(ValueError):
        gmid.parse_sweep(tmp_path / "absent.txt", "nmos")
    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "garbled.txt", "nmos", vgs, garble=True), "nmos")
    last = f"{gmid.instance(len(gmid.LENGTHS), 'nmos')}[vth]"
    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "short.txt", "nmos", vgs, drop=last), "nmos")
    with pytest.raises(ValueError):
        gmid.parse_sweep(write_sweep(tmp_path / "pmos.txt", "pmos", vgs), "nmos")


def test_deck_sweeps_the_right_way_for_each_device():
    nmos, pmos = gmid.deck("nmos", "slow"), gmid.deck("pmos", "fast")
    assert "mos_ss" in nmos and ".temp -40" in nmos and "dc vgs 0 1.08 0.005" in nmos
    assert "mos_ff" in pmos and ".temp 85" in pmos and "dc vgs 0 -1.32 -0.005" in pmos
    assert "vds d s -0.3" in pmos and "vsup s 0 1.32" in pmos
    assert pmos.count("sg13_lv_pmos w=10.0u") == len(gmid.LENGTHS)


def test_failed_run_writes_nothing(tmp_path, monkeypatch, capsys):
    def broken(text, folder):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(gmid, "run_deck", broken)
    assert gmid.main([str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.strip() == "gmid: ngspice failed"
    assert not (tmp_path / "out").exists()


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        gmid.run_deck(gmid.deck("nmos", "tt"), tmp_path)
