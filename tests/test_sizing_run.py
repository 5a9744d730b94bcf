import copy
import re

import pytest

from ammonite_ramp import characterise, sizing, sizing_report, spice


def first_half(text):
    """The lines of a text up to its middle, so that what is left is whole lines."""
    return text[:text.index("\n", len(text) // 2) + 1]


def report_figure_line():
    """The first line of the committed report that holds a bare figure in a table cell."""
    return next(line for line in sizing.REPORT.read_text().splitlines(keepends=True)
                if re.fullmatch(r"     - \d+\.\d+\n", line))


@pytest.fixture(scope="module")
def committed():
    return sizing_report.read()


@pytest.fixture(scope="module")
def operating(committed, tmp_path_factory):
    """The committed cells and switches at every corner and crossing, one short run each."""
    job = sizing.context(tmp_path_factory.mktemp("operating"))
    every = committed["corners"] + committed["crossings"]
    rails = sizing.load()["rails"]
    found = {}
    for polarity, side in (("nfet", "n"), ("pfet", "p")):
        pair = (committed["cells"][f"unit_{side}"], committed["cells"][f"switch_{side}"])
        runs = sizing._operating_all(job, [pair], every, rails[f"cell_drain_{side}_v"], committed["load"], polarity)
        found[polarity] = {name: runs[(0, name)] for name in every}
    return found


def budget(results, name):
    found = [entry for entry in sizing.budgets(results) if entry.name == name]
    assert len(found) == 1, f"no budget named {name}"
    return found[0]


def test_r3_settling_within_the_staircase_at_every_corner(committed):
    assert budget(committed, "settling").holds, str(budget(committed, "settling"))


def test_r3_clock_path_at_ss_hot_low(committed):
    assert budget(committed, "clock path").holds, str(budget(committed, "clock path"))


def test_r4_supply_current(committed):
    assert budget(committed, "supply current").holds, str(budget(committed, "supply current"))


def test_r4_logic_current_at_fs_hot_high(committed):
    assert budget(committed, "logic current").holds, str(budget(committed, "logic current"))


def test_r8_output_impedance_at_the_bottom(committed):
    assert budget(committed, "NMOS output impedance at the bottom").holds


def test_r8_inl_yield_with_the_bow(committed):
    assert budget(committed, "INL at the 99.9th percentile").holds
    assert budget(committed, "DNL at the 99.9th percentile").holds


def test_r9_noise_and_its_bias_share(committed):
    assert budget(committed, "noise at code 510").holds, str(budget(committed, "noise at code 510"))
    assert budget(committed, "bias share of the noise").holds


def test_r9_cell_noise_is_the_kits_not_the_textbooks(committed):
    ratios = [entry["cell_ratio"] for entry in committed["noise"].values()]
    assert all(2 < ratio < 4 for ratio in ratios), ratios


def test_r11_both_polarities_saturated_at_both_ends(operating):
    for polarity in ("nfet", "pfet"):
        where, least = sizing.saturated(operating[polarity], sizing.LINE_PARTS[polarity])
        assert least > 0, where


def test_span_at_every_corner(committed):
    assert budget(committed, "span").holds


def test_runtime_budget(committed):
    assert budget(committed, "CI run time of the benches").holds


def test_budgets_from_the_report_are_the_reports_own(committed):
    rows = sizing_report.list_tables(sizing.REPORT.read_text())["Budgets against the specification and the design targets"]
    printed = {row["Budget"]: row["Estimate"] for row in rows}
    found = sizing.budgets(committed)
    assert list(printed) == [entry.name for entry in found]
    for entry in found:
        value, _ = printed[entry.name].split(" ", 1)
        assert entry.value == pytest.approx(float(value), rel=2e-3), entry.name
        assert printed[entry.name].endswith(f" at {entry.where}"), entry.name


def test_table_rails_are_the_kits(operating):
    rails = sizing.load()["rails"]
    for polarity, side in (("nfet", "n"), ("pfet", "p")):
        for name, figures in operating[polarity].items():
            assert figures["rail_v"] == pytest.approx(rails[f"switch_{side}_v"][name], abs=1e-3), (polarity, name)


def test_impedance_just_short_of_the_target_refuses_the_cell(committed, tmp_path, monkeypatch):
    cell, switch = committed["cells"]["unit_n"], committed["cells"]["switch_n"]
    job = sizing.context(tmp_path)
    monkeypatch.setattr(sizing, "NMOS_CELL_CANDIDATES", [(cell.w, cell.l)])
    monkeypatch.setattr(sizing, "NMOS_SWITCH_CANDIDATES", [(switch.w, switch.l)])
    monkeypatch.setattr(sizing, "ZOUT_MINIMUM", 0.0)
    reached = sizing.size_nmos(job, committed["load"])[0][0][2]["zout_bottom_ohm"]
    printed = committed["operating"]["nfet"][sizing.ZOUT_CORNER]["zout_bottom_ohm"]
    assert reached == pytest.approx(printed, rel=2e-3)

    monkeypatch.setattr(sizing, "ZOUT_MINIMUM", reached * 0.999)
    assert sizing.size_nmos(job, committed["load"])[0][0][:2] == (cell, switch)
    monkeypatch.setattr(sizing, "ZOUT_MINIMUM", reached * 1.001)
    with pytest.raises(sizing.SizingError, match="no NMOS cell and switch of the candidates reaches"):
        sizing.size_nmos(job, committed["load"])


def test_pmos_sigma_just_past_its_limit_refuses_the_cell(committed, tmp_path, monkeypatch):
    cell, switch = committed["cells"]["unit_p"], committed["cells"]["switch_p"]
    job = sizing.context(tmp_path)
    monkeypatch.setattr(sizing, "PMOS_CELL_CANDIDATES", [(cell.w, cell.l)])
    monkeypatch.setattr(sizing, "PMOS_SWITCH_CANDIDATES", [(switch.w, switch.l)])
    monkeypatch.setattr(sizing, "SIGMA_P_MAXIMUM", 1.0)
    _, _, found = sizing.size_pmos(job, committed["load"])
    sigma = max(sizing.sigma_current("pfet", figures["gm_cell_s"] / figures["id_diode_a"], cell.area)
                for figures in found.values())

    monkeypatch.setattr(sizing, "SIGMA_P_MAXIMUM", sigma * 1.001)
    assert sizing.size_pmos(job, committed["load"])[:2] == (cell, switch)
    monkeypatch.setattr(sizing, "SIGMA_P_MAXIMUM", sigma * 0.999)
    with pytest.raises(sizing.SizingError, match="sigma"):
        sizing.size_pmos(job, committed["load"])


def test_unit_resistor_is_the_target(tmp_path):
    load = sizing.load()["load"]
    tt = spice.corners()["tt"]
    unit = characterise.resistance(load["resistor_w"], load["resistor_l"], tt, tmp_path / "unit")
    assert unit == pytest.approx(load["unit_resistance_ohm"], rel=1e-3)
    assert unit == pytest.approx(sizing.UNIT_RESISTANCE, rel=0.005)

    # one micron more adds the body's sheet resistance over the width, about 114 ohm at 2.85 um
    longer = characterise.resistance(load["resistor_w"], load["resistor_l"] + 1, tt, tmp_path / "longer")
    assert longer - unit == pytest.approx(325 / 2.85, rel=0.05)


def edited(caption, row, offset, text):
    """The committed report with one cell of one table's row replaced, offset cells after the row's first."""
    lines = sizing.REPORT.read_text().splitlines()
    start = lines.index(f".. list-table:: {caption}")
    first = lines.index(f"   * - {row}", start)
    lines[first + offset] = f"     - {text}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("value, holds", [("0.999", True), ("1.001", False)])
def test_clock_path_either_side_of_its_limit_in_the_report(tmp_path, value, holds):
    report = tmp_path / "sizing.rst"
    report.write_text(edited("Clock path and logic current", "ss_hot_low", 1, value))
    results = sizing_report.read(sizing.TABLE, report)
    assert budget(results, "clock path").value == pytest.approx(float(value))
    assert budget(results, "clock path").holds is holds


@pytest.mark.parametrize("offset, holds", [(-5e-6, True), (5e-6, False)])
def test_supply_current_is_recomputed_from_its_parts(committed, tmp_path, offset, holds):
    # the logic current that puts the worst corner 5 uA inside or outside the limit
    where = budget(committed, "supply current").where
    total = committed["limits"]["supply_current"]["max"] * 1e-3 + offset
    others = committed["supply"][where]["total"] - committed["supply"][where]["parts"]["logic"]
    report = tmp_path / "sizing.rst"
    report.write_text(edited("Clock path and logic current", where, 2, f"{(total - others) * 1e6:.1f}"))
    found = budget(sizing_report.read(sizing.TABLE, report), "supply current")
    assert found.value == pytest.approx(total * 1e3, abs=1e-4)
    assert found.holds is holds


def table_cases():
    text = sizing.TABLE.read_text()
    return [
        pytest.param(None, "cannot read the sizing table", id="missing"),
        pytest.param(first_half(text), "has no \\[load\\]", id="truncated"),
        pytest.param(text.replace("[load]", "[load", 1), "cannot read the sizing table", id="garbled"),
        pytest.param(re.sub(r"(\[devices\.unit_n\]\nkind = \"nfet\"\nw = )\S+", r"\g<1>2.0", text),
                     "rerun python3 -m ammonite_ramp.sizing", id="resized"),
        pytest.param(text.replace("reference_units = 46\n", ""), "no load.reference_units", id="no_units"),
        pytest.param(text.replace("bottom_units = 5\n", 'bottom_units = "5"\n'), "load.bottom_units", id="text"),
    ]


@pytest.mark.parametrize("text, words", table_cases())
def test_garbled_table_fails_the_budgets(tmp_path, text, words):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=words):
        sizing_report.read(path, sizing.REPORT)


def report_cases():
    text = sizing.REPORT.read_text()
    lines = text.splitlines(keepends=True)
    clock = lines.index(".. list-table:: Clock path and logic current\n")
    row = lines.index("   * - fs_hot_high\n", clock)
    transfer = lines.index("Static transfer\n")
    return [
        pytest.param(None, "cannot read the sizing report", id="missing"),
        pytest.param("".join(lines[:transfer]), "has no table 'Deterministic ramp at each corner'", id="truncated"),
        pytest.param("".join(lines[:row] + lines[row + 4:]), "lists .* not", id="corner_missing"),
        pytest.param("".join(lines[:row + 2]), "unequal length", id="cut_in_a_row"),
        pytest.param(edited("Clock path and logic current", "tt", 1, "n/a"), "'n/a' as Clock path", id="word"),
        pytest.param(edited("Clock path and logic current", "tt", 1, "nan"), "'nan' as Clock path", id="nan"),
        pytest.param(text.replace(report_figure_line(), report_figure_line().replace("- ", "  ", 1), 1), "cannot read the line", id="stray_line"),
        pytest.param(edited("Chosen sizes", "unit_n", 2, "2"), "rerun python3 -m ammonite_ramp.sizing", id="resized"),
    ]


@pytest.mark.parametrize("text, words", report_cases())
def test_garbled_report_fails_the_budgets(tmp_path, text, words):
    path = tmp_path / "sizing.rst"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=words):
        sizing_report.read(sizing.TABLE, path)


@pytest.fixture
def rerun(committed, monkeypatch):
    """A stand-in for the rerun that gives the committed results and writes copies of the committed files."""
    results = copy.deepcopy(committed)
    held = {f"margin_{part}_{end}_v": 0.1 for part in ("cell", "cascode", "switch") for end in ("top", "bottom")}
    for polarity in ("nfet", "pfet"):
        for name in results["corners"] + results["crossings"]:
            results["operating"].setdefault(polarity, {}).setdefault(name, {}).update(held)
    fresh = {"results": results, "table": sizing.TABLE.read_text(), "report": sizing.REPORT.read_text()}

    def write(results, table, report):
        sizing.write_atomically(table, fresh["table"])
        sizing.write_atomically(report, fresh["report"])

    monkeypatch.setattr(sizing, "compute", lambda folder: fresh["results"])
    monkeypatch.setattr(sizing_report, "write", write)
    return fresh


def test_check_passes_an_equal_rerun(rerun, tmp_path, capsys):
    sizing.main(["--check", str(tmp_path)])
    assert "every budget holds" in capsys.readouterr().out
    assert (tmp_path / "sizing.rst").read_text() == sizing.REPORT.read_text()


@pytest.mark.parametrize("name, old, new", [
    ("table", "w = 1.5\n", "w = 2.0\n"),
    ("report", report_figure_line(), report_figure_line().replace("\n", "1\n")),
])
def test_check_fails_a_changed_rerun(rerun, tmp_path, capsys, name, old, new):
    rerun[name] = rerun[name].replace(old, new, 1)
    with pytest.raises(SystemExit) as stopped:
        sizing.main(["--check", str(tmp_path)])
    assert "differs from the fresh run" in str(stopped.value.code)
    out = capsys.readouterr().out
    assert f"-{old}" in out and f"+{new}" in out


@pytest.mark.parametrize("factor, holds", [(0.999, True), (1.001, False)])
def test_check_settling_either_side_of_its_limit(rerun, tmp_path, capsys, factor, holds):
    limit = rerun["results"]["limits"]["settling"]["max"]
    rerun["results"]["settling"]["ss_hot_low"] = limit * factor * 1e-9
    if holds:
        sizing.main(["--check", str(tmp_path)])
        return
    with pytest.raises(SystemExit) as stopped:
        sizing.main(["--check", str(tmp_path)])
    assert "a budget does not close" in str(stopped.value.code)
    assert "settling: 5.005 ns at ss_hot_low against at most 5 ns, does not close" in capsys.readouterr().out


def test_check_fails_a_switch_short_of_saturation(rerun, tmp_path, capsys):
    rerun["results"]["operating"]["pfet"]["sf_hot_low_rchigh"]["margin_switch_top_v"] = -0.001
    with pytest.raises(SystemExit):
        sizing.main(["--check", str(tmp_path)])
    assert "pfet: the switch at the top of the ramp at sf_hot_low_rchigh is 1.0 mV short" in capsys.readouterr().out


def test_check_fails_without_the_committed_table(rerun, tmp_path):
    with pytest.raises(SystemExit, match="sizing: cannot read .*absent.toml"):
        sizing.main(["--check", str(tmp_path / "rerun"), "--table", str(tmp_path / "absent.toml")])


def test_check_fails_a_fresh_table_that_does_not_read_back(rerun, tmp_path):
    rerun["table"] = first_half(rerun["table"])
    with pytest.raises(SystemExit, match="has no \\[load\\]"):
        sizing.main(["--check", str(tmp_path)])
