"""Tests of the margins table"""

import csv
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import margins  # noqa: E402
from margins import MarginError, Row  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCHES = {"range_low": "osc", "range_high": "osc", "bandwidth": "model", "jitter_stretch": "model", "power": "loop",
           "sampler_slope_crossings": "sspd_tb"}
MIN_ROW = Row("slope", "sspd_tb.slope_mv_per_ps", minimum=8, unit="mV/ps")
MAX_ROW = Row("range_low", "osc.f_low_ghz", maximum=3.5, unit="GHz")
BOTH_ROW = Row("bandwidth", "model.bw_mhz", minimum=6, maximum=24, unit="MHz")


def project(tmp_path, monkeypatch, pending=True):
    """A project tree with a whole run, the single-load runs and a datasheet, as the cases give them."""
    print(f"building a project in {tmp_path}")
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "margins_config.toml", tmp_path / "signoff" / "crissa.toml")
    shutil.copy(CASES / "margins_limits.toml", tmp_path / "signoff" / "crissa.limits.toml")
    if pending:
        shutil.copy(CASES / "margins_pending.txt", tmp_path / "signoff" / "pending")
    run = tmp_path / "build" / "signoff" / "crissa"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "margins_report.json", run / "report.json")
    shutil.copy(CASES / "margins_doubled.csv", run / "spec" / "values.csv")

    # Spread the single-load values over one folder for each bench and corner
    with open(CASES / "margins_single.csv", newline="") as stream:
        lines = list(csv.reader(stream))
    for fields in lines[1:]:
        corner = fields[1].split()[0]
        values = tmp_path / "build" / "margins" / f"{BENCHES[fields[0]]}-{corner}" / "spec" / "values.csv"
        values.parent.mkdir(parents=True, exist_ok=True)
        if not values.exists():
            values.write_text(",".join(lines[0]) + "\n")
        with open(values, "a", newline="") as stream:
            csv.writer(stream).writerow(fields)
    shutil.copy(CASES / "margins_datasheet.md", tmp_path / "datasheet.md")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def generate(tmp_path):
    code = margins.main(["build/signoff/crissa", "--run", "whole run X", "--single-run", "margins run Y",
                         "--out", "datasheet.md"])
    text = (tmp_path / "datasheet.md").read_text()
    rows = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0].split("`")[1]] = cells
    return code, text, rows


def test_margin_of_a_min_row():
    print("min 8: 10.5 is 2.5 inside, 5 is 3 short")
    assert MIN_ROW.margin(10.5) == pytest.approx(2.5)
    assert MIN_ROW.margin(5.0) == pytest.approx(-3.0)


def test_margin_of_a_max_row():
    print("max 3.5: 2 is 1.5 inside, 4 is 0.5 over")
    assert MAX_ROW.margin(2.0) == pytest.approx(1.5)
    assert MAX_ROW.margin(4.0) == pytest.approx(-0.5)


def test_margin_of_a_min_max_row_takes_the_nearer_end():
    print("6 to 24: 7 is 1 above the low end, 22 is 2 below the high end")
    assert BOTH_ROW.margin(7.0) == pytest.approx(1.0)
    assert BOTH_ROW.margin(22.0) == pytest.approx(2.0)
    assert BOTH_ROW.margin(5.0) == pytest.approx(-1.0)
    assert BOTH_ROW.margin(30.0) == pytest.approx(-6.0)


def test_limit_words():
    assert MIN_ROW.limit == "at least 8 mV/ps"
    assert MAX_ROW.limit == "at most 3.5 GHz"
    assert BOTH_ROW.limit == "6 to 24 MHz"
    assert Row("overlap", "osc.overlap_pct", minimum=25, unit="%").limit == "at least 25%"


def test_worst_in_both_orders():
    print("worst of two unequal values, either way round")
    for values in ([2.0, 3.0], [3.0, 2.0]):
        assert MAX_ROW.worst(values) == 3.0
        assert MIN_ROW.worst(values) == 2.0
    for values in ([7.0, 22.0], [22.0, 7.0]):
        assert BOTH_ROW.worst(values) == 7.0
    for values in ([21.0, 8.0], [8.0, 21.0]):
        assert BOTH_ROW.worst(values) == 8.0
    for values in ([23.0, 8.0], [8.0, 23.0]):
        assert BOTH_ROW.worst(values) == 23.0
    with pytest.raises(MarginError):
        MIN_ROW.worst([])


def test_status_follows_the_doubled_load():
    print("met at 0.15 fF and missed at 0.3 fF, then the other way round")
    row = Row("slope", "sspd_tb.slope_mv_per_ps", minimum=8, corners=("tt", "ss"))
    line = margins.Line(row, {"tt": 9.0, "ss": 8.5}, {"tt": 8.2, "ss": 7.5})
    assert (line.margin(line.single), line.margin(line.doubled)) == pytest.approx((0.5, -0.5))
    assert margins.status(line) == "missed"
    line = margins.Line(row, {"tt": 7.5, "ss": 8.2}, {"tt": 8.5, "ss": 9.0})
    assert margins.status(line) == "met"
    line.pending = True
    assert margins.status(line) == "met, pending"
    line.doubled["ss"] = None
    assert margins.status(line) == "pending"


def test_whole_table(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    code, text, rows = generate(tmp_path)
    assert code == 0

    # Single load in column A, doubled in column B, corners in the order tt then ss
    assert rows["range_low"][1:] == ["at most 3.5 GHz", "2.2", "2.05", "1.6", "1.45", "1.3", "1.45", "met"]
    assert rows["range_high"][2:8] == ["7.9", "7.34", "5.8", "5.36", "1.3", "0.86"]
    assert rows["bandwidth"][1:] == ["6 to 24 MHz", "12.5", "12.1", "7.5", "7", "1.5", "1", "met"]
    assert rows["power"][2:8] == ["2.6", "2.68", "–", "–", "9.9", "9.82"]
    assert rows["jitter_stretch"][6:] == ["-2.4", "-2.79", "missed, stretch"]
    assert rows["sampler_slope_crossings"][0] == "`sampler_slope_crossings` (own row)"
    assert rows["sampler_slope_crossings"][2:8] == ["–", "–", "9.5", "9", "1.5", "1"]

    # The logic's figure is repeated, and the flow's row is pending
    assert rows["logic_bench"][2:4] == ["0\\*", "0"]
    assert "column A repeats the figure of column B" in text
    assert rows["route"][2:] == ["pending", "pending", "–", "–", "–", "–", "pending"]

    # Prose outside the markers stays, and both runs are named
    assert text.startswith("# Datasheet\n\nProse above the table.\n\n" + margins.BEGIN + "\n")
    assert text.endswith(margins.END + "\n\nProse below the table.\n")
    assert "An old table" not in text
    assert "Column A is from margins run Y, with 0.15 fF" in text
    assert "column B is from whole run X, with the corners' own 0.3 fF" in text
    assert "| Row | Limit | tt, 0.15 fF (A) | tt, 0.3 fF (B) | ss, 0.15 fF (A) | ss, 0.3 fF (B) |" in text


def test_missing_figure_fails_unless_pending(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch, pending=False)
    code, text, rows = generate(tmp_path)
    print("the flow's row is not run and not pending")
    assert code == 1
    assert rows["route"][2] == "not run" and rows["route"][-1] == "not run"


def test_missing_single_run_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    shutil.rmtree(tmp_path / "build" / "margins" / "model-ss")
    code, text, rows = generate(tmp_path)
    assert code == 1
    assert rows["bandwidth"][4:] == ["not run", "7", "–", "1", "not run"]


def test_whole_run_as_single_load_raises(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    values = tmp_path / "build" / "margins" / "osc-tt" / "spec" / "values.csv"
    values.write_text("".join(line for line in (CASES / "margins_doubled.csv").open() if ",tt," in line or "row," in line))
    config = margins.load_config(Path("signoff/crissa.toml"))
    with pytest.raises(MarginError, match="not the single load"):
        margins.collect(config, Path("build/signoff/crissa"), Path("build/margins"), [])


def test_single_load_as_whole_run_raises(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    shutil.copy(CASES / "margins_single.csv", tmp_path / "build" / "signoff" / "crissa" / "spec" / "values.csv")
    config = margins.load_config(Path("signoff/crissa.toml"))
    with pytest.raises(MarginError, match="in place of the corner's"):
        margins.collect(config, Path("build/signoff/crissa"), Path("build/margins"), [])


def test_single_load_at_other_conditions_raises(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    values = tmp_path / "build" / "margins" / "sspd_tb-ss" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("temp=125", "temp=25"))
    config = margins.load_config(Path("signoff/crissa.toml"))
    with pytest.raises(MarginError, match="other conditions"):
        margins.collect(config, Path("build/signoff/crissa"), Path("build/margins"), [])


def test_corner_without_doubled_load_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    limits = tmp_path / "signoff" / "crissa.limits.toml"
    limits.write_text(limits.read_text().replace("cwire = 0.3e-15}", "cwire = 0.15e-15}", 1))
    with pytest.raises(MarginError, match="not twice"):
        margins.load_config(Path("signoff/crissa.toml"))


@pytest.mark.parametrize("name", ["margins_garbled_value.csv", "margins_garbled_where.csv", "margins_short_line.csv",
                                  "margins_no_header.csv", "margins_missing.csv"])
def test_garbled_values_raise(name):
    print(f"reading {name}")
    with pytest.raises(MarginError):
        margins.read_values(CASES / name)


def test_report_without_figure_raises(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    report = tmp_path / "build" / "signoff" / "crissa" / "report.json"
    data = json.loads(report.read_text())
    del data["figures"]["spec.bandwidth"]
    report.write_text(json.dumps(data))
    config = margins.load_config(Path("signoff/crissa.toml"))
    with pytest.raises(MarginError, match="no figure spec.bandwidth"):
        margins.collect(config, Path("build/signoff/crissa"), Path("build/margins"), [])


def test_report_disagreeing_with_values_raises(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    report = tmp_path / "build" / "signoff" / "crissa" / "report.json"
    data = json.loads(report.read_text())
    data["figures"]["spec.range_low"] = 1.45
    report.write_text(json.dumps(data))
    config = margins.load_config(Path("signoff/crissa.toml"))
    with pytest.raises(MarginError, match="worst"):
        margins.collect(config, Path("build/signoff/crissa"), Path("build/margins"), [])


@pytest.mark.parametrize("text", ["", "{\"figures\": {}", json.dumps({"figures": {}, "checks": {"lock": {}}}),
                                  json.dumps({"figures": {}, "checks": {"spec": {}}, "not_run": ["spec"]})])
def test_garbled_report_raises(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(MarginError):
        margins.read_report(tmp_path / "report.json")


def test_markers_added_where_missing():
    block = "| a |\n"
    assert margins.place("", block) == f"{margins.BEGIN}\n{block}{margins.END}\n"
    placed = margins.place("# Datasheet\n\nText.\n", block)
    assert placed == f"# Datasheet\n\nText.\n\n{margins.BEGIN}\n{block}{margins.END}\n"
    assert margins.place(placed, "| b |\n") == f"# Datasheet\n\nText.\n\n{margins.BEGIN}\n| b |\n{margins.END}\n"


@pytest.mark.parametrize("text", [f"{margins.BEGIN}\nold\n", f"{margins.END}\nold\n{margins.BEGIN}\n",
                                  f"{margins.BEGIN}\n{margins.END}\n{margins.BEGIN}\n{margins.END}\n"])
def test_garbled_markers_raise(text):
    with pytest.raises(MarginError):
        margins.place(text, "| a |\n")


def test_pending_patterns():
    keys = ["crissa:spec:route", "crissa:spec:hold_*", "other:spec:power", "flow"]
    assert margins.is_pending(keys, "crissa", "route")
    assert margins.is_pending(keys, "crissa", "hold_fast")
    assert not margins.is_pending(keys, "crissa", "power")
    assert not margins.is_pending(keys, "crissa", "flow")
