import math

import pytest

from coda_ramp import noise


def totals_text(onoise, inoise, devices):
    """A noise2 listing: circuit totals, then each device's own total line and its sources."""
    lines = [f"inoise_total = {inoise:.10e}"]
    for name, sources in devices.items():
        own = 10 * math.sqrt(sum(value**2 for value in sources.values()))
        lines.append(f"inoise_total_{name} = {own:.10e}")
        lines.append(f"onoise_total_{name} = {own:.10e}")
        lines.extend(f"onoise_total_{name}_{source} = {value:.10e}" for source, value in sources.items())
    lines.insert(1, f"onoise_total = {onoise:.10e}")
    return "\n".join(lines) + "\n"


PREAMP = {
    "n.xpre.xmin1.nsg13_lv_pmos": {"idid": 3e-4, "flicker": 4e-4, "igig": 0.0},
    "n.xpre.xrload1.nr1": {"body thermal noise": 3e-4, "body 1/f noise": 0.0, "end 1 resistance thermal noise": 4e-4},
    "rbias": {"thermal": 0.0, "1overf": 0.0},
}


def preamp_total():
    return math.sqrt(3e-4**2 + 4e-4**2 + 3e-4**2 + 4e-4**2)


def test_device_shares_come_from_their_sources_not_their_own_line(tmp_path):
    path = tmp_path / "noise_preamp.txt"
    path.write_text(totals_text(preamp_total(), 1e-4, PREAMP))
    onoise, inoise, devices = noise.read_totals(path)
    assert onoise == pytest.approx(preamp_total())
    assert inoise == pytest.approx(1e-4)
    assert devices["n.xpre.xmin1.nsg13_lv_pmos"][0] == pytest.approx(5e-4)
    assert devices["n.xpre.xrload1.nr1"][0] == pytest.approx(5e-4)
    assert set(devices) == set(PREAMP)


def test_the_resistor_share_is_found_by_its_sources(tmp_path):
    path = tmp_path / "noise_preamp.txt"
    path.write_text(totals_text(preamp_total(), 1e-4, PREAMP))
    _, _, devices = noise.read_totals(path)
    share, count = noise.resistor_share(devices)
    assert count == 1
    assert share == pytest.approx(5e-4)


def figures_for(preamp_out=preamp_total(), gain=5.0, latch_in=5e-4, hold_out=48e-6, temperature=27.0,
                preamp_devices=None):
    devices = preamp_devices if preamp_devices is not None else {
        "n.xpre.xmin1.nsg13_lv_pmos": (5e-4, {"idid": [5e-4]}),
        "n.xpre.xrload1.nr1": (5e-4, {"body thermal noise": [5e-4]}),
    }
    return noise.estimates((preamp_out, 0.0, devices), gain, (0.0, latch_in, {}), (hold_out, 0.0, {}), temperature)


def test_estimates_refer_each_part_to_the_input():
    figures = figures_for()
    assert figures["preamp_in_uv"] == pytest.approx(1e6 * preamp_total() / 5)
    assert figures["latch_at_preamp_in_uv"] == pytest.approx(100.0)
    assert figures["preamp_resistor_pct"] == pytest.approx(50.0)
    total = math.sqrt((1e6 * preamp_total() / 5) ** 2 + 100.0**2 + 48.0**2)
    assert figures["total_input_uv"] == pytest.approx(total)
    assert figures["total_input_lsb"] == pytest.approx(total * 1e-6 / (0.3 / 203))


def test_kt_over_c_of_the_hold_capacitor():
    # 1.8 pF at 27 C is 47.98 uV, and 85 C reads higher than -40 C
    assert noise.kt_over_c_uv(27.0) == pytest.approx(47.98, abs=0.01)
    assert noise.kt_over_c_uv(85.0) > noise.kt_over_c_uv(-40.0)
    assert figures_for(hold_out=2 * 47.98e-6)["hold_ktc_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_silent_resistors_or_no_gain_fail():
    silent = {"n.xpre.xrload1.nr1": (0.0, {"body thermal noise": [0.0]})}
    with pytest.raises(ValueError):
        figures_for(preamp_devices=silent)
    with pytest.raises(ValueError):
        figures_for(gain=0.8)


def test_a_preamp_without_resistors_prints_no_resistor_share():
    figures = figures_for(preamp_devices={"n.xpre.xmin1.nsg13_lv_pmos": (5e-4, {"idid": [5e-4]})})
    assert "preamp_resistor_pct" not in figures


def test_negative_nan_or_missing_totals_fail(tmp_path):
    path = tmp_path / "noise_hold.txt"
    text = totals_text(5e-5, 1.0, {"n.xsh.xsn.nsg13_lv_nmos": {"idid": 5e-5}})
    path.write_text(text.replace("onoise_total_n.xsh.xsn.nsg13_lv_nmos_idid = 5", "onoise_total_n.xsh.xsn.nsg13_lv_nmos_idid = -5"))
    with pytest.raises(ValueError):
        noise.read_totals(path)
    path.write_text(text.replace("onoise_total = 5.0000000000e-05", "onoise_total = nan"))
    with pytest.raises(ValueError):
        noise.read_totals(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("onoise_total =")))
    with pytest.raises(ValueError):
        noise.read_totals(path)
    with pytest.raises(ValueError):
        noise.read_totals(tmp_path / "absent.txt")


def write_run(folder, monkeypatch, spectrum=True):
    (folder / "noise_preamp.txt").write_text(totals_text(preamp_total(), 1e-4, PREAMP))
    (folder / "noise_latch.txt").write_text(totals_text(3e-4, 5e-4, {"n.xlat.xmin1.nsg13_lv_pmos": {"idid": 3e-4}}))
    (folder / "noise_hold.txt").write_text(totals_text(48e-6, 1.0, {"n.xsh.xsn.nsg13_lv_nmos": {"idid": 48e-6}}))
    if spectrum:
        rows = "\n".join(f"{f:.4e} {5 * 1e-7:.6e} {1e-7:.6e}" for f in (1e3, 1e4, 1e5))
        (folder / "noise_preamp_spectrum.txt").write_text("frequency onoise_spectrum inoise_spectrum\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, monkeypatch)
    assert noise.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["preamp_gain"]) == pytest.approx(5.0)
    assert float(printed["latch_at_preamp_in_uv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(printed["hold_ktc_ratio"]) == pytest.approx(48 / 47.98, rel=1e-3)


def test_main_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    write_run(tmp_path, monkeypatch, spectrum=False)
    assert noise.main() != 0

    write_run(tmp_path, monkeypatch)
    (tmp_path / "noise_latch.txt").write_text("inoise_total = 5.0e-04\nonoise_total = x.0e-04\n")
    assert noise.main() != 0

    write_run(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise.main() != 0

    monkeypatch.delenv("SIGNOFF_DIR")
    assert noise.main() != 0
