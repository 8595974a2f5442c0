import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tech import rules as rule_table
from layout import tech

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DRC = PDK / "libs.tech/klayout/tech/drc"


def kit_json(tmp_path, **changes):
    table = json.loads(rule_table.DEFAULT_JSON.read_text())
    for key, value in changes.items():
        if value is None:
            del table["drc_rules"][key]
        else:
            table["drc_rules"][key] = value
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    return path


def maximal(tmp_path, old=None, new=None):
    text = rule_table.MAXIMAL.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "maximal.drc"
    path.write_text(text)
    return path


def run(tmp_path, table, deck=None, pycell=None):
    out = tmp_path / "rules.toml"
    code = rule_table.main(["--json", str(table), "--maximal", str(deck or rule_table.MAXIMAL),
                            "--pycell-json", str(pycell or tmp_path / "no-pycell.json"), "-o", str(out)])
    return code, out


# KIT INPUTS
def test_kit_table_matches_committed():
    fresh = rule_table.resolve(rule_table.DEFAULT_JSON, rule_table.PYCELL_JSON, rule_table.MAXIMAL)
    committed = tomllib.loads((ROOT / "tech/rules.toml").read_text())["rules"]
    assert set(committed) == set(rule_table.RULES)
    for rule, (value, *_rest) in fresh.items():
        assert committed[rule] == pytest.approx(value), rule


def test_extra_rules_deck_values_are_read():
    found = rule_table.read_maximal(rule_table.MAXIMAL)
    assert found["pSD.j"] == ({0.3}, 0.3)
    assert found["pSD.i"] == ({0.3}, 0.3)


# FAILURES
def test_missing_rule_stops(tmp_path, capsys):
    code, out = run(tmp_path, kit_json(tmp_path, Gat_b=None))
    assert code == 1 and not out.exists()
    assert "Gat.b" in capsys.readouterr().err


def test_unparsable_value_stops(tmp_path, capsys):
    code, out = run(tmp_path, kit_json(tmp_path, Gat_b="0.1B"))
    assert code == 1 and not out.exists()
    assert "Gat.b" in capsys.readouterr().err


def test_off_grid_value_stops(tmp_path, capsys):
    code, out = run(tmp_path, kit_json(tmp_path, Gat_b=0.183))
    assert code == 1 and not out.exists()
    assert "Gat.b" in capsys.readouterr().err


def test_off_grid_value_in_extra_rules_deck_stops(tmp_path, capsys):
    deck = maximal(tmp_path, "ext_separation(NGate_outside_SVaricap, 0.3.um)",
                   "ext_separation(NGate_outside_SVaricap, 0.302.um)")
    code, _ = run(tmp_path, kit_json(tmp_path), deck)
    assert code == 1
    assert "pSD.j" in capsys.readouterr().err


def test_missing_table_file_stops(tmp_path, capsys):
    code, _ = run(tmp_path, tmp_path / "absent.json")
    assert code == 1
    assert "absent.json" in capsys.readouterr().err


def test_garbled_table_file_stops(tmp_path, capsys):
    path = tmp_path / "table.json"
    path.write_text('{"drc_rules": {"grid": 0.005,')
    code, _ = run(tmp_path, path)
    assert code == 1


# STRICTER SOURCE WINS, EITHER WAY ROUND
def test_stricter_deck_value_wins(tmp_path):
    deck = maximal(tmp_path, "ext_separation(NGate_outside_SVaricap, 0.3.um)",
                   "ext_separation(NGate_outside_SVaricap, 0.35.um)")
    code, out = run(tmp_path, kit_json(tmp_path), deck)
    assert code == 0
    text = out.read_text()
    assert tomllib.loads(text)["rules"]["pSD.j"] == 0.35
    assert re.search(r'^"pSD.j" = 0.35 .*stricter of', text, re.M)
    assert "Sources differ on pSD.j" in text


def test_stricter_table_value_wins(tmp_path):
    code, out = run(tmp_path, kit_json(tmp_path, pSD_j=0.4))
    assert code == 0
    text = out.read_text()
    assert tomllib.loads(text)["rules"]["pSD.j"] == 0.4
    assert re.search(r'^"pSD.j" = 0.4 .*stricter of', text, re.M)


def test_exact_rule_disagreement_stops(tmp_path, capsys):
    code, _ = run(tmp_path, kit_json(tmp_path, Cnt_a=0.17), pycell=rule_table.PYCELL_JSON)
    assert code == 1
    assert "Cnt.a" in capsys.readouterr().err


# TEMPLATE AGAINST RULES
def template_with(tmp_path, *changes):
    text = (ROOT / "tech/template.toml").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def test_template_number_breaking_a_rule_names_both(tmp_path):
    path = template_with(tmp_path, ("nmos_bottom = 0.48", "nmos_bottom = 0.43"))
    with pytest.raises(tech.TemplateError, match=r"devices.nmos_bottom.*pSD.j"):
        tech.load(template_path=path)


def test_template_just_within_rule_loads(tmp_path):
    tech.load(template_path=template_with(tmp_path, ("ptap_top = 1.76", "ptap_top = 1.755"),
                                          ("opening = 0.58", "opening = 0.585")))


def test_template_just_past_rule_stops(tmp_path):
    path = template_with(tmp_path, ("ptap_top = 1.76", "ptap_top = 1.765"), ("opening = 0.58", "opening = 0.575"))
    with pytest.raises(tech.TemplateError, match=r"ring.ptap_top.*pSD.b"):
        tech.load(template_path=path)


# GARBLED TABLE THROUGH THE GENERATOR AND THE KIT'S DRC
def test_garbled_spacing_is_caught(tmp_path):
    """Gat.d made smaller than the kit's: XOR2_X1 draws its Activ steps and poly
    channels with it, so generation stops or the kit's DRC reports Gat.d."""
    code, rules = run(tmp_path, kit_json(tmp_path, Gat_d=0.04))
    assert code == 0
    out = tmp_path / "gds"
    build = subprocess.run([sys.executable, "-m", "layout.build", "XOR2_X1", "--out", str(out),
                            "--rules", str(rules)], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        assert "Gat.d" in build.stderr
        return

    run_dir = tmp_path / "drc"
    python = os.environ.get("PYTHON_EXE", "python3")
    drc = subprocess.run([python, "run_drc.py", f"--path={out / 'XOR2_X1.gds'}", "--topcell=XOR2_X1",
                          f"--run_dir={run_dir}", "--no_density", "--disable_extra_rules", "--mp=2"],
                         cwd=DRC, capture_output=True, text=True, timeout=600)
    reports = list(run_dir.glob("*.lyrdb"))
    assert reports, drc.stdout + drc.stderr
    text = "".join(report.read_text() for report in reports)
    assert re.search(r"<name>'?Gat\.d'?</name>", text) and "<item>" in text
