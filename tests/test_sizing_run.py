import pytest

from ammonite_ramp import characterise, sizing, sizing_report, spice


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    results = sizing.compute(folder / "runs")
    sizing_report.write(results, folder / "sizing.toml", folder / "sizing.rst")
    return results, folder


def budget(results, name):
    found = [entry for entry in sizing.budgets(results) if entry.name == name]
    assert len(found) == 1, f"no budget named {name}"
    return found[0]


def test_committed_table_is_fresh(fresh):
    _, folder = fresh
    assert sizing.TABLE.read_text() == (folder / "sizing.toml").read_text(), \
        "ammonite_ramp/sizing.toml differs from a fresh run: rerun python3 -m ammonite_ramp.sizing"


def test_committed_report_is_fresh(fresh):
    _, folder = fresh
    assert sizing.REPORT.read_text() == (folder / "sizing.rst").read_text(), \
        "doc/sizing.rst differs from a fresh run: rerun python3 -m ammonite_ramp.sizing"


def test_fresh_table_reads_back(fresh):
    _, folder = fresh
    table = sizing.load(folder / "sizing.toml")
    assert sizing.devices(table["devices"])["unit_n"].kind == "nfet"


def test_r3_settling_within_the_staircase_at_every_corner(fresh):
    results, _ = fresh
    assert budget(results, "settling").holds, str(budget(results, "settling"))


def test_r3_clock_path_at_ss_hot_low(fresh):
    results, _ = fresh
    assert budget(results, "clock path").holds, str(budget(results, "clock path"))


def test_r4_supply_current(fresh):
    results, _ = fresh
    assert budget(results, "supply current").holds, str(budget(results, "supply current"))


def test_r4_logic_current_at_fs_hot_high(fresh):
    results, _ = fresh
    assert budget(results, "logic current").holds, str(budget(results, "logic current"))


def test_r8_output_impedance_at_the_bottom(fresh):
    results, _ = fresh
    assert budget(results, "NMOS output impedance at the bottom").holds


def test_r8_inl_yield_with_the_bow(fresh):
    results, _ = fresh
    assert budget(results, "INL at the 99.9th percentile").holds
    assert budget(results, "DNL at the 99.9th percentile").holds


def test_r9_noise_and_its_bias_share(fresh):
    results, _ = fresh
    assert budget(results, "noise at code 510").holds, str(budget(results, "noise at code 510"))
    assert budget(results, "bias share of the noise").holds


def test_r9_cell_noise_is_the_kits_not_the_textbooks(fresh):
    results, _ = fresh
    ratios = [entry["cell_ratio"] for entry in results["noise"].values()]
    assert all(2 < ratio < 4 for ratio in ratios), ratios


def test_r11_both_polarities_saturated_at_both_ends(fresh):
    results, _ = fresh
    every = results["corners"] + results["crossings"]
    for polarity in ("nfet", "pfet"):
        where, least = sizing.saturated({name: results["operating"][polarity][name] for name in every})
        assert least > 0, where


def test_span_at_every_corner(fresh):
    results, _ = fresh
    assert budget(results, "span").holds


def test_runtime_budget(fresh):
    results, _ = fresh
    assert budget(results, "CI run time of the benches").holds


def test_impedance_just_short_of_the_target_refuses_the_cell(fresh, tmp_path, monkeypatch):
    results, _ = fresh
    cell, switch = results["cells"]["unit_n"], results["cells"]["switch_n"]
    reached = results["operating"]["nfet"][sizing.ZOUT_CORNER]["zout_bottom_ohm"]
    job = sizing.context(tmp_path)
    monkeypatch.setattr(sizing, "NMOS_CELL_CANDIDATES", [(cell.w, cell.l)])
    monkeypatch.setattr(sizing, "NMOS_SWITCH_CANDIDATES", [(switch.w, switch.l)])

    monkeypatch.setattr(sizing, "ZOUT_MINIMUM", reached * 0.999)
    assert sizing.size_nmos(job, results["load"])[0][0][:2] == (cell, switch)
    monkeypatch.setattr(sizing, "ZOUT_MINIMUM", reached * 1.001)
    with pytest.raises(sizing.SizingError, match="no NMOS cell and switch of the candidates reaches"):
        sizing.size_nmos(job, results["load"])


def test_pmos_sigma_just_past_its_limit_refuses_the_cell(fresh, tmp_path, monkeypatch):
    results, _ = fresh
    cell, switch = results["cells"]["unit_p"], results["cells"]["switch_p"]
    sigma = max(results["sigma"]["pfet"].values())
    job = sizing.context(tmp_path)
    monkeypatch.setattr(sizing, "PMOS_CELL_CANDIDATES", [(cell.w, cell.l)])
    monkeypatch.setattr(sizing, "PMOS_SWITCH_CANDIDATES", [(switch.w, switch.l)])

    monkeypatch.setattr(sizing, "SIGMA_P_MAXIMUM", sigma * 1.001)
    assert sizing.size_pmos(job, results["load"])[:2] == (cell, switch)
    monkeypatch.setattr(sizing, "SIGMA_P_MAXIMUM", sigma * 0.999)
    with pytest.raises(sizing.SizingError, match="sigma"):
        sizing.size_pmos(job, results["load"])


def test_unit_resistor_is_the_target(fresh, tmp_path):
    results, _ = fresh
    load = results["load"]
    assert load["r_unit_tt"] == pytest.approx(sizing.UNIT_RESISTANCE, rel=0.005)

    # one micron more adds the body's sheet resistance over the width, about 114 ohm at 2.85 um
    longer = characterise.resistance(load["resistor_w"], load["resistor_l"] + 1, spice.corners()["tt"], tmp_path)
    assert longer - load["r_unit_tt"] == pytest.approx(load["per_micron"], rel=0.01)
    assert 325 / 2.85 == pytest.approx(load["per_micron"], rel=0.05)
