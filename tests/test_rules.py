import os
import subprocess
import sys
from functools import cache

import pytest

from ebb import rules

COMMITTED = rules.read_csv(rules.TABLE)


@cache
def source_lines(source):
    return rules.read_lines(rules.libs_tech() / source)


def reparse(row):
    path = rules.libs_tech() / row.source
    lines = source_lines(row.source)
    if row.kind == "cifoutput_grow":
        return [rules.npc_statement(lines[row.line - 1], rules.magic_scale(lines, path)[1], path, row.line)]
    if row.source == rules.MAGIC:
        text, _ = rules.read_statement(lines, row.line - 1, "magic")
        return rules.magic_statement(text, rules.magic_scale(lines, path), path, row.line)
    text, _ = rules.read_statement(lines, row.line - 1, "klayout")
    return rules.klayout_statement(text, path, row.line)


def write_table(path, extra):
    filler = [rules.Rule(key, key, "layer", "width", 0.1, rules.MAGIC, 1)
              for key in rules.REQUIRED if key != "poly.2"]
    rules.write_csv(filler + extra, path)
    return path


# TABLE AGAINST SOURCES

@pytest.mark.parametrize("row", COMMITTED, ids=lambda row: f"{row.key}@{row.source}:{row.line}:{row.kind}")
def test_row_matches_source(row):
    where = f"rule {row.key} ({row.rule}) at {row.source}:{row.line}"
    found = [rule for rule in reparse(row) if rule.kind == row.kind]
    names = [rule.rule for rule in found]
    assert row.rule in names, f"{where}: table has {row.rule}, source has {', '.join(names) or 'nothing'}"
    values = [rule.value_um for rule in found if rule.rule == row.rule]
    assert row.value_um in values, f"{where}: table has {row.value_um:g}, source has {values[0]:g}"


def test_table_is_current(tmp_path):
    rebuilt = tmp_path / "sky130A.csv"
    rules.write_csv(rules.build(), rebuilt)
    assert rebuilt.read_text() == rules.TABLE.read_text(), "rules/sky130A.csv is stale: run python3 -m ebb.rules"


def test_committed_table_loads():
    table = rules.load()
    assert table.um("m1.2") == 0.14
    assert {row.source for row in table.rows("nwell.1")} == {rules.MAGIC, rules.KLAYOUT}


# BROKEN SOURCES

def test_missing_source_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.tech"):
        rules.parse_magic(tmp_path / "absent.tech")
    with pytest.raises(FileNotFoundError, match="absent.drc"):
        rules.parse_klayout(tmp_path / "absent.drc")
    with pytest.raises(FileNotFoundError):
        rules.build(pdk_root=tmp_path)


def test_generator_exits_on_missing_source(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "ebb.rules", "--out", str(tmp_path / "out.csv")],
                            cwd=rules.REPO, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "rule source missing" in result.stderr
    assert not (tmp_path / "out.csv").exists()


def test_garbled_magic_line_raises(tmp_path):
    lines = source_lines(rules.MAGIC)
    cif = rules.magic_section(lines, "cifoutput")
    drc = rules.magic_section(lines, "drc")
    npc = next(index for index in cif if lines[index].split() == ["layer", "NPC", "pc"])
    copy = ["cifoutput"] + lines[cif.start:cif.start + 8] + lines[npc:npc + 3] + ["end", "drc"] + lines[drc.start:drc.start + 40] + ["end"]
    width = next(index for index, text in enumerate(copy) if "(nwell.1)" in text)
    copy[width] = copy[width].replace("840", "8x0")
    path = tmp_path / "garbled.tech"
    path.write_text("\n".join(copy) + "\n")
    with pytest.raises(rules.RuleSyntaxError, match=rf"garbled.tech:{width + 1}: .*'8x0'"):
        rules.parse_magic(path)


def test_garbled_klayout_line_raises(tmp_path):
    path = tmp_path / "garbled.drc"
    path.write_text('# nwell\nnwell.width(0.8x4, euclidian).output("nwell.1", "nwell.1 : min. nwell width")\n')
    with pytest.raises(rules.RuleSyntaxError, match=r"garbled.drc:2: "):
        rules.parse_klayout(path)


# LOOKUP

def test_missing_required_key(tmp_path):
    path = write_table(tmp_path / "short.csv", [])
    with pytest.raises(rules.RuleMissing, match=r"poly\.2"):
        rules.load(path)


@pytest.mark.parametrize("order", [(0.21, 0.25), (0.25, 0.21)])
def test_largest_value_wins(tmp_path, order):
    extra = [rules.Rule("poly.2", "poly.2", "poly", "spacing", value, rules.MAGIC, index + 1)
             for index, value in enumerate(order)]
    table = rules.load(write_table(tmp_path / "pair.csv", extra))
    assert table.um("poly.2") == 0.25
    assert len(table.rows("poly.2")) == 2


def test_area_keeps_its_fifth_decimal(tmp_path):
    # The kit's tap area is 0.07011 um2; four decimals would loosen it to 0.0701.
    made = rules.make_rule("psd.10b", "psd.10b", ["*psd"], "area", 0.070110000004, rules.MAGIC, 1)
    extra = [rules.Rule("poly.2", "poly.2", "poly", "spacing", 0.21, rules.MAGIC, 1), made]
    table = rules.load(write_table(tmp_path / "area.csv", extra))
    assert made.value_um == 0.07011
    assert max(row.value_um for row in table.rows("psd.10b") if row.kind == "area") == 0.07011


def test_where_picks_rows_by_layer():
    table = rules.load()
    assert table.um("licon.11") == 0.075
    assert table.um("licon.11", where="nfetlvt") == 0.055
    with pytest.raises(rules.RuleMissing, match="nolayer"):
        table.um("licon.11", where="nolayer")


def test_unknown_key_raises():
    with pytest.raises(rules.RuleMissing, match=r"poly\.99"):
        rules.load().um("poly.99")
