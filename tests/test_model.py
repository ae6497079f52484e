import numpy as np
import pytest

from coda_ramp import model

LSB = 0.3 / 203


# decks

HIERARCHICAL = """.subckt ramp_core vdd vss iref ramp_rst vstart ramp ibn
xbias vdd vss iref vbp vbc ibn bias_gen
xsource vdd vss vbp vbc ramp_rst vstart ramp ramp_source
.ends
"""

FLAT = """.subckt ramp_core vdd vss iref ramp_rst vstart ramp ibn
X0 xbias_nref vbp vdd vdd sg13_lv_pmos w=10u l=4u
.ends
"""


def write_deck(tmp_path, text, name="benches/trial.sp"):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return name


def test_deck_drops_supplied_blocks_takes_in_the_top_and_bench_files_and_sets_root(tmp_path):
    write_deck(tmp_path, "* frame\nvclk clk 0 1\n", "benches/frame.spice")
    write_deck(tmp_path, HIERARCHICAL, "blocks/ramp_core.spice")
    write_deck(tmp_path, ".subckt coda_ramp a b\nxcore a b ramp_core\n.ends coda_ramp\n", "blocks/coda_ramp.spice")
    deck = write_deck(tmp_path, "* trial\n.include blocks/ramp_core.spice\n.include blocks/coda_ramp.spice\n"
                                ".include benches/frame.spice\n"
                                ".model c d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    text = model.deck_text(deck, "/run/header.spice", "/run/cells.spice", root=tmp_path, flat=False,
                           supplied={"ramp_core", "preamp"})
    lines = text.splitlines()
    assert lines[:3] == ["* trial", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "blocks/" not in text
    assert "xbias" not in text
    assert ".subckt coda_ramp a b" in lines
    assert "vclk clk 0 1" in lines
    assert f"[\"{tmp_path}/build/x.vvp\"]" in text


def test_probes_below_an_extracted_core_are_joined_and_others_kept(tmp_path):
    deck = write_deck(tmp_path, "* trial\nxdut vdd 0 iref rst vstart ramp ibn ramp_core\n"
                                "xpre vdd 0 ramp hold ibn p n preamp\n"
                                "save v(xdut.xbias.nref) v(xdut.vbc) v(xpre.x1.tail)\n")
    flat = model.deck_text(deck, "h", "n", root=tmp_path, flat=True, supplied=set())
    assert "v(xdut.xbias_nref) v(xdut.vbc) v(xpre.x1.tail)" in flat
    kept = model.deck_text(deck, "h", "n", root=tmp_path, flat=False, supplied=set())
    assert "v(xdut.xbias.nref)" in kept


def test_a_deck_without_a_title_raises(tmp_path):
    deck = write_deck(tmp_path, "vdd vdd 0 1\n")
    with pytest.raises(ValueError, match="title"):
        model.deck_text(deck, "h", "n", root=tmp_path, flat=False, supplied=set())


def test_flat_and_hierarchical_cores_are_told_apart():
    assert model.is_flat(FLAT)
    assert not model.is_flat(HIERARCHICAL)
    with pytest.raises(ValueError, match="ramp_core"):
        model.is_flat(".subckt preamp a b\n.ends\n")


# model output

def test_model_codes_come_in_input_order_and_a_missing_one_raises():
    lines = ["code 0.350 185 0", "noise", "code 0.150 46 0", "code 0.250 116 0"]
    assert model.model_codes(lines) == [46, 116, 185]
    with pytest.raises(ValueError, match="0.25"):
        model.model_codes(lines[:2] + lines[3:][:0] + ["code 0.150 46 0"])
    with pytest.raises(ValueError, match="unreadable"):
        model.model_codes(["code 0.150 46"])


def test_agreement_is_the_largest_difference_either_way():
    assert model.agreement([46, 116, 185], [46, 117, 183]) == 2
    assert model.agreement([46, 117, 183], [46, 116, 185]) == 2
    assert model.agreement([46, 116, 185], [46, 116, 185]) == 0
    with pytest.raises(ValueError):
        model.agreement([46, 116], [46, 116, 185])


# linearity

def quantiser(widths, start=0.09, stop=0.41, points=6000, offset=0.0):
    """Histogram of a uniform sweep through a quantiser whose code k is widths[k] wide from offset."""
    levels = start + (stop - start) * np.arange(points + 1) / points
    edges = offset + np.concatenate([[0.0], np.cumsum(widths)])
    codes = np.clip(np.searchsorted(edges, levels, side="right") - 1, 0, 255)
    return start, stop, points, np.bincount(codes, minlength=256)


def test_an_ideal_quantiser_reads_no_error():
    widths = np.full(256, LSB)
    inl, dnl = model.histogram_linearity(*quantiser(widths, offset=0.09 - 10.3 * LSB))
    # one sweep step is 0.036 LSB, which bounds what an ideal quantiser reads
    assert inl < 0.04
    assert dnl < 0.04


def test_a_wide_code_reads_its_width_and_its_neighbours_bend():
    widths = np.full(256, LSB)
    widths[100] = 1.5 * LSB
    inl, dnl = model.histogram_linearity(*quantiser(widths, offset=0.09 - 10.3 * LSB))
    assert dnl == pytest.approx(0.5, abs=0.04)
    # The half-LSB step at code 100, 90 codes into a span of about 216, bends the end-point line by
    # 0.5 x 126 / 216 = 0.29 LSB at its foot.
    assert inl == pytest.approx(0.29, abs=0.04)


def test_dnl_is_in_corrected_counts_when_the_steps_are_narrower():
    widths = np.full(256, 0.9 * LSB)
    widths[100] = 1.8 * LSB
    inl, dnl = model.histogram_linearity(*quantiser(widths, offset=0.09 - 10.3 * LSB))
    assert dnl == pytest.approx(0.9, abs=0.04)


def test_a_missing_code_or_a_short_histogram_raises():
    widths = np.full(256, LSB)
    start, stop, points, hits = quantiser(widths, offset=0.09 - 10.3 * LSB)
    holed = hits.copy()
    holed[101] += holed[100]
    holed[100] = 0
    with pytest.raises(ValueError, match="empty"):
        model.histogram_linearity(start, stop, points, holed)
    with pytest.raises(ValueError, match="conversions"):
        model.histogram_linearity(start, stop, points + 10, hits)


def phase_lines(worst_phase=None, wide=1.5):
    lines = []
    for phase in range(model.PHASES):
        widths = np.full(256, LSB)
        if phase == worst_phase:
            widths[120] = wide * LSB
        start, stop, points, hits = quantiser(widths, offset=0.09 - 10.3 * LSB)
        lines.append(f"histogram {phase} {start} {stop} {points} " + " ".join(str(h) for h in hits))
        fs = 219 if phase != worst_phase else 221
        lines.append(f"tests {phase} 11 11 12 12 {fs} {fs} {fs} {fs} 46 116 185")
    return lines


def test_phase_figures_take_the_worst_phase_wherever_it_lies():
    for phase in (0, model.PHASES - 1):
        inl, dnl, error = model.phase_figures(phase_lines(worst_phase=phase))
        assert dnl == pytest.approx(0.5, abs=0.04)
    clean = model.phase_figures(phase_lines())
    assert clean[1] < 0.04


def test_phase_figures_read_the_corrected_code_error():
    inl, dnl, error = model.phase_figures(phase_lines())
    zs, fs = 11.5, 219
    expected = max(abs((count - zs - (level - 0.1) / 0.3 * (fs - zs)) * 203 / (fs - zs))
                   for count, level in zip((46, 116, 185), (0.15, 0.25, 0.35)))
    assert error == pytest.approx(expected, rel=1e-9)


def test_phase_figures_need_every_phase_and_whole_lines():
    lines = phase_lines()
    with pytest.raises(ValueError, match="histograms"):
        model.phase_figures(lines[:-2])
    broken = lines[:]
    broken[1] = "tests 0 11 11 12 12 219 219 219 219 46 116"
    with pytest.raises(ValueError, match="not 11"):
        model.phase_figures(broken)
    broken = lines[:]
    broken[0] = " ".join(broken[0].split()[:-1])
    with pytest.raises(ValueError, match="256"):
        model.phase_figures(broken)


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
