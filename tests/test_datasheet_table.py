"""tools/datasheet_table.py on the synthetic run in tests/cases/datasheet/."""
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
TOOL = ROOT / "tools" / "datasheet_table.py"


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(CASE, copy)
    return copy


def generate(project):
    return subprocess.run([sys.executable, str(TOOL), "out/signoff", "--datasheet", "datasheet.md"],
                          cwd=project, capture_output=True, text=True, timeout=60)


def rows(project):
    text = (project / "datasheet.md").read_text()
    table = {}
    for line in text.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table.setdefault(cells[0].strip("`"), []).append(cells)
    return text, table


def test_table_holds_every_row(project):
    result = generate(project)
    assert result.returncode == 0, result.stderr
    text, table = rows(project)
    assert "stale line" not in text
    assert text.startswith("# Test sheet\n\nText before the table.")
    assert text.rstrip().endswith("Text after the table.")
    assert "date 2026-12-01 10:00, commit 0123abc" in text
    assert "`saplow_core` (verdict PASS, report.json written" in text
    assert len(sum(table.values(), [])) == 9

    # name, about, limit, min, typ, max, worst at, source, verdict
    assert table["noise_ratio"][0][2:] == ["at most 0.7", "0.52", "0.52", "0.61", "ss_hot", "schematic", "met"]
    assert table["ota_gain_mc"][0][2:] == ["at least 70 dB", "79.5", "81.5 (mean of 2)", "82", "ss_hot sample 1",
                                           "schematic", "met"]
    assert table["settling"][0][-1] == "not met"
    assert table["clk_ph1r"][0][2] == "2.5 to 4 ns"
    assert table["model_agreement"][0][-2:] == ["model", "met"]
    assert table["logic_bench"][0][3:7] == ["", "", "", ""]
    assert table["logic_bench"][0][-1] == "pending"
    assert table["sfdr"][0][2:] == ["at least 60 dB", "64", "71", "71", "ss_hot", "extracted", "met"]
    assert table["noise_ratio_stretch"][0][-1] == "not met (stretch)"
    assert table["sfdr_stretch"][0][-2:] == ["extracted", "not met (stretch)"]


def test_second_run_gives_the_same_sheet(project):
    assert generate(project).returncode == 0
    first = (project / "datasheet.md").read_text()
    assert generate(project).returncode == 0
    assert (project / "datasheet.md").read_text() == first


@pytest.mark.parametrize("missing", ["out/signoff/saplow/spec/values.csv",
                                     "out/signoff/saplow_core/report.json",
                                     "signoff/saplow.limits.toml"])
def test_missing_file_fails(project, missing):
    (project / missing).unlink()
    result = generate(project)
    assert result.returncode != 0
    assert "cannot read" in result.stderr and pathlib.Path(missing).name in result.stderr


def test_row_without_figure_fails(project):
    values = project / "out/signoff/saplow/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("settling,")))
    result = generate(project)
    assert result.returncode != 0
    assert "row settling has no figure" in result.stderr


def test_garbled_value_fails(project):
    values = project / "out/signoff/saplow/spec/values.csv"
    values.write_text(values.read_text().replace("settling,tt,9.0", "settling,tt,nine"))
    result = generate(project)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_sheet_without_markers_fails(project):
    (project / "datasheet.md").write_text("# Test sheet\n")
    result = generate(project)
    assert result.returncode != 0
    assert "markers" in result.stderr
