# Results table tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
from results_table import TableError, read_rows, with_sources  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
about = "Midband gain"
figure = "ac.gain_db"

[[spec]]
name = "model_band_high"
about = "Model's upper corner"
figure = "model.fh_error_pct"

[[spec]]
name = "flow_setup"
about = "Setup slack"
figure = "flow.setup_slack_ns"

[[spec]]
name = "powerdown"
about = "Power-down current"
figure = "powerdown.ipd_na"
"""

TABLE = [
    "| Row | Limit | Worst |\n",
    "|---|---|---|\n",
    "| Model's upper corner | at most 10 | 0.6 |\n",
    "| Midband gain | at least 39 | 39.9 |\n",
    "| Setup slack | at least 0 | 3.9 |\n",
    "| Power-down current | at most 150 | 0.1 |\n",
]


@pytest.fixture
def rows(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return read_rows(str(path))


def test_each_row_names_its_source(rows):
    lines = with_sources(TABLE, rows)
    assert lines[0].endswith("| From |")
    assert lines[2].endswith("| model |")
    assert lines[3].endswith("| extracted core, schematic blocks |")
    assert lines[4].endswith("| routed layout, OpenROAD |")
    assert lines[5].endswith("| extracted core, schematic blocks, sequencer gates |")


def test_unknown_row_fails(rows):
    with pytest.raises(TableError):
        with_sources(TABLE + ["| Something else | at most 1 | 2 |\n"], rows)


def test_table_without_header_fails(rows):
    with pytest.raises(TableError):
        with_sources(["| Midband gain | at least 39 | 39.9 |\n"], rows)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(TableError):
        read_rows(str(tmp_path / "missing.toml"))
