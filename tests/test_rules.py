"""A broken rule table or template stops with an error naming the rule key and the file line;
a value looser than the kit's own files fails, naming the rule, both values and the kit line."""
import re
from collections import Counter
from pathlib import Path

import pytest

from witrack import kit, kitfiles, rules, template
from witrack.signoff import report, verify
from witrack.geometry import DrawError
from witrack.cells import build

TABLE = rules.DEFAULT.read_text()


def _line_of(key: str) -> int:
    return next(i for i, l in enumerate(TABLE.splitlines(), 1) if l.startswith(f"{key}:"))


def _copy(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "sky130.yaml"
    p.write_text(text)
    return p


def test_table_loads_with_kit_values():
    r = rules.load()
    assert r["m1.2"] == pytest.approx(0.14)
    assert r["li.3"] == pytest.approx(0.17)
    assert r["difftap.2_sc"] == pytest.approx(0.36)
    assert r.grid == pytest.approx(0.005)


def test_missing_key_is_named(tmp_path):
    text = "\n".join(l for l in TABLE.splitlines() if not l.startswith("poly.2:"))
    with pytest.raises(rules.RuleError, match=r"missing rule\(s\): poly\.2"):
        rules.load(_copy(tmp_path, text))


def test_typo_key_is_named_with_line(tmp_path):
    line = _line_of("li.3")
    text = TABLE.replace("\nli.3:", "\nli.33:")
    with pytest.raises(rules.RuleError, match=rf"sky130\.yaml:{line}: rule 'li\.33' is unknown"):
        rules.load(_copy(tmp_path, text))


def test_negative_value_is_named_with_line(tmp_path):
    line = _line_of("m1.2")
    text = TABLE.replace("\nm1.2: 0.14", "\nm1.2: -0.14")
    with pytest.raises(rules.RuleError, match=rf":{line}: rule 'm1\.2' is negative"):
        rules.load(_copy(tmp_path, text))


def test_non_numeric_value_is_named(tmp_path):
    text = TABLE.replace("\nct.2: 0.19", "\nct.2: wide")
    with pytest.raises(rules.RuleError, match=r"rule 'ct\.2' must be a number"):
        rules.load(_copy(tmp_path, text))


def test_off_grid_value_is_named(tmp_path):
    line = _line_of("poly.8")
    text = TABLE.replace("\npoly.8: 0.13", "\npoly.8: 0.132")
    with pytest.raises(rules.RuleError, match=rf":{line}: rule 'poly\.8' = 0\.132 is off the 0\.005 um grid"):
        rules.load(_copy(tmp_path, text))


def test_duplicate_key_is_named(tmp_path):
    with pytest.raises(rules.RuleError, match=r"rule 'li\.1' is given twice"):
        rules.load(_copy(tmp_path, TABLE + "\nli.1: 0.2\n"))


def test_bad_template_is_named(tmp_path):
    (tmp_path / "wt999.yaml").write_text((template.TEMPLATES / "wt333.yaml").read_text()
                                         .replace("name: wt333", "name: wt999")
                                         .replace("height: 3.33", "height: 3.333"))
    with pytest.raises(template.TemplateError, match="'height' = 3.333 is off the 0.005 um grid"):
        template.load("wt999", rules.load(), tmp_path)


def test_cell_script_breaking_a_rule_is_refused_and_writes_nothing(tmp_path):
    """A table whose diff spacing no longer fits the cell makes the script stop with the rule."""
    text = TABLE.replace("\ndifftap.3: 0.27", "\ndifftap.3: 1.0")
    with pytest.raises(DrawError, match=r"difftap\.3"):
        build("nand2_1", "wt272", tmp_path, _copy(tmp_path, text))
    assert not list(tmp_path.glob("*.gds"))


# ---- the table against the kit's own files ---------------------------------------------------
PDK = kit.pdk_root()


def _kit_line(file: str, line: int) -> str:
    return kitfiles.path_of(file, PDK).read_text().splitlines()[line - 1]


def _failures(tmp_path: Path, old: str, new: str) -> list[str]:
    """looser_than_kit on a copy of the table with one line changed."""
    assert old in TABLE
    return rules.looser_than_kit(rules.load(_copy(tmp_path, TABLE.replace(old, new))))


def test_table_is_nowhere_looser_than_the_kit():
    """All 56 rules: 28 confirmed by the sign-off deck, 25 by Magic's tech file, 2 by the kit's
    other KLayout deck, ct.4 by none; every confirmed value equals the kit's (none is stricter)."""
    table = rules.load()
    checks = rules.kit_check(table)
    assert [c.rule for c in checks] == list(table.values)
    assert len(checks) == 56
    by_file = Counter(table.kit[c.rule].file for c in checks)
    assert by_file == {"deck": 28, "magic": 25, "lydrc": 2, "none": 1}
    assert [c.rule for c in checks if c.verdict == "UNCONFIRMED"] == ["ct.4"]
    assert Counter(c.verdict for c in checks) == {"equal": 55, "UNCONFIRMED": 1}
    assert rules.looser_than_kit(table) == []


def test_kit_figures_are_read_from_the_right_statements():
    """The figure of a rule is the 1.8 V statement's where MV, SRAM or standard-cell devices
    have another of the same name, and the sign-off deck's meaning where its name differs."""
    c = {k.rule: k for k in rules.kit_check(rules.load())}
    assert (c["difftap.2"].kit, c["difftap.2_sc"].kit) == (0.42, 0.36)   # deck difftap.2 is 0.14 (SRAM)
    assert (c["licon.11"].kit, c["licon.11_sc"].kit) == (0.055, 0.05)
    assert c["poly.8"].kit == 0.13 and c["LU.2"].kit == 15.0 and c["nsd.10b"].kit == 0.07011
    assert c["licon.9"].kit == 0.11 and c["licon.9"].where.endswith("less psd.5a 0.125")
    assert (c["nsd.1"].name, c["nsd.2"].name) == ("nsdm.2", "nsdm.1")
    for rule, text in [("difftap.2", "allfetsstd 420"), ("licon.11_sc", "scnfet,scpfet,scpfethvt 50"),
                       ("licon.9", "spacing pc allpdifflv,allpdiffmv 235"),
                       ("nsd.1", "min. nsdm width in periphery : 0.38um")]:
        file = rules.load().kit[rule].file
        assert text in _kit_line(file, int(c[rule].where.split("line ")[1].split(",")[0])), rule


def test_lowered_difftap8_is_caught_by_the_magic_figure(tmp_path):
    """The reviewer's fault: difftap.8 0.18 -> 0.10 rebuilt and signed off clean (the value only
    guards the retargeter's bands); the sign-off deck does not name it, Magic's tech file does."""
    bad = _failures(tmp_path, "\ndifftap.8: 0.18", "\ndifftap.8: 0.10")
    assert len(bad) == 1
    m = re.fullmatch(r"difftap\.8 = 0\.1 < kit 0\.18 \(Magic sky130A\.tech line (\d+)\)", bad[0])
    assert m, bad
    assert _kit_line("magic", int(m[1])).split() == ["surround", "*pdiff,*pdiode,pfet,scpfet,ppu", "allnwell",
                                                     "180", "absence_illegal", "\\"]


def test_lowered_met1_spacing_is_caught(tmp_path):
    """No wt272/wt333 cell has met1 inside it yet, so a lowered m1.2 changes no geometry and no
    DRC run could see it: the table's comparison with the kit deck is what catches it."""
    bad = _failures(tmp_path, "\nm1.2: 0.14", "\nm1.2: 0.10")
    assert len(bad) == 1
    m = re.fullmatch(r"m1\.2 = 0\.1 < kit 0\.14 \(deck sky130A_mr\.drc line (\d+)\)", bad[0])
    assert m, bad
    assert 'output("m1.2", "m1.2 : min. m1 spacing : 0.14um")' in _kit_line("deck", int(m[1]))


def test_latchup_distance_is_looser_when_larger(tmp_path):
    """LU.2 is a maximum: 20 um is looser than the kit's 15 um, 10 um is stricter and stands."""
    bad = _failures(tmp_path, "\nLU.2: 15.0", "\nLU.2: 20.0")
    assert len(bad) == 1
    m = re.fullmatch(r"LU\.2 = 20 > kit 15 \(Magic sky130A\.tech line (\d+)\)", bad[0])
    assert m, bad
    assert "cifmaxwidth ptap_missing 0" in _kit_line("magic", int(m[1]))
    assert _failures(tmp_path, "\nLU.2: 15.0", "\nLU.2: 10.0") == []


def test_raised_value_is_stricter_and_stands(tmp_path):
    r = rules.load(_copy(tmp_path, TABLE.replace("\ndifftap.8: 0.18", "\ndifftap.8: 0.2")))
    assert {c.rule: c.verdict for c in rules.kit_check(r)}["difftap.8"] == "stricter"
    assert rules.looser_than_kit(r) == []


@pytest.mark.parametrize("old, new, expected", [
    ("\nli.6: 0.0561", "\nli.6: 0.05", r"li\.6 = 0\.05 < kit 0\.0561 \(deck sky130A_mr\.drc line \d+\)"),
    ("\npsd.10b: 0.07011", "\npsd.10b: 0.07", r"psd\.10b = 0\.07 < kit 0\.07011 \(Magic sky130A\.tech line \d+\)"),
    ("\nlicon.9: 0.11", "\nlicon.9: 0.1",
     r"licon\.9 = 0\.1 < kit 0\.11 \(Magic sky130A\.tech line \d+, less psd\.5a 0\.125\)"),
    ("\nnpc.4: 0.09", "\nnpc.4: 0.08", r"npc\.4 = 0\.08 < kit 0\.09 \(KLayout sky130A\.lydrc line \d+\)"),
    ("\nct.1: 0.17", "\nct.1: 0.18", r"ct\.1 = 0\.18 != kit 0\.17, an exact size \(deck sky130A_mr\.drc line \d+\)"),
    ("\nlicon.11_sc: 0.05", "\nlicon.11_sc: 0.045",
     r"licon\.11_sc = 0\.045 < kit 0\.05 \(Magic sky130A\.tech line \d+\)"),
])
def test_planted_fault_names_rule_both_values_and_source(tmp_path, old, new, expected):
    """Areas compare as areas, a derived figure with the rule it subtracts, an exact size both
    ways, the standard-cell relaxation against its own statement."""
    bad = _failures(tmp_path, old, new)
    assert len(bad) == 1 and re.fullmatch(expected, bad[0]), bad


def test_finer_grid_is_looser(tmp_path):
    bad = _failures(tmp_path, "\nx.1: 0.005", "\nx.1: 0.001")
    assert len(bad) == 1 and bad[0].startswith("x.1 = 0.001 is not a multiple of the kit grid 0.005 (deck"), bad


def test_unconfirmed_rules_are_listed_in_the_report(tmp_path):
    """ct.4 has no kit figure; a rule whose source is set to none joins it, is listed as
    UNCONFIRMED with the reason, and (not being looser) fails nothing."""
    assert _row(report.kit_rows(rules.load()), "ct.4") == [
        "ct.4", "min", "0", "-", "none: the deck checks ct.4 as containment (mcon not outside li1) "
        "with no figure, Magic not at all", "UNCONFIRMED"]
    text = TABLE.replace("\n  difftap.8: magic diff/tap.8", "\n  difftap.8: none planted for the test")
    rows = report.kit_rows(rules.load(_copy(tmp_path, text)))
    assert _row(rows, "difftap.8") == ["difftap.8", "min", "0.18", "-", "none: planted for the test", "UNCONFIRMED"]
    assert any("unconfirmed: difftap.8, ct.4." in r for r in rows)
    assert rules.looser_than_kit(rules.load(_copy(tmp_path, text))) == []


def _row(rows: list[str], rule: str) -> list[str]:
    return next([c.strip() for c in r.strip("|").split("|")] for r in rows if r.startswith(f"| {rule} |"))


def test_report_section_lists_every_rule_with_relative_paths():
    rows = report.kit_rows(rules.load())
    assert [r.split("|")[1].strip() for r in rows if r.startswith("| ") and "---" not in r][1:] \
        == list(rules.load().values)
    text = "\n".join(rows)
    assert str(PDK) not in text and "`sky130A/libs.tech/magic/sky130A.tech`" in text
    assert "Confirmed: 28 by deck" in text and "25 by Magic" in text and "2 by KLayout" in text


def test_verify_fails_on_a_looser_table(tmp_path):
    low = _copy(tmp_path, TABLE.replace("\ndifftap.8: 0.18", "\ndifftap.8: 0.10"))
    assert verify.table_failures(low) == [f"rule table looser than the kit: {f}"
                                          for f in rules.looser_than_kit(rules.load(low))] != []
    assert verify.table_failures(rules.DEFAULT) == []


def test_kit_source_naming_no_statement_fails_verify(tmp_path):
    text = TABLE.replace("\n  difftap.8: magic diff/tap.8", "\n  difftap.8: magic diff/tap.88")
    with pytest.raises(rules.KitError, match=r"difftap\.8: .*sky130A\.tech states no figure for diff/tap\.88"):
        rules.kit_check(rules.load(_copy(tmp_path, text)))
    assert verify.table_failures(_copy(tmp_path, text))[0].startswith("rule table not checked against the kit: difftap.8")


def test_missing_kit_source_is_named(tmp_path):
    text = "\n".join(l for l in TABLE.splitlines() if not l.startswith("  poly.4:"))
    with pytest.raises(rules.RuleError, match=r"no kit source in 'kit' for rule\(s\): poly\.4"):
        rules.load(_copy(tmp_path, text))


@pytest.mark.parametrize("line, message", [
    ("  poly.44: magic poly.4", r"kit source of 'poly\.44': no such rule"),
    ("  poly.4: nokit poly.4", r"kit source of 'poly\.4': unknown kit file 'nokit'"),
    ("  poly.4: magic poly.4 of nfet", r"kit source of 'poly\.4': expected"),
    ("  poly.4: none", r"kit source of 'poly\.4': 'none' needs the reason"),
    ("  poly.4: magic poly.4 minus poly.44", r"kit source of 'poly\.4': 'minus poly\.44' is no rule of the table"),
])
def test_bad_kit_source_is_named_with_line(tmp_path, line, message):
    n = next(i for i, l in enumerate(TABLE.splitlines(), 1) if l.startswith("  poly.4:"))
    text = "\n".join(line if i == n else l for i, l in enumerate(TABLE.splitlines(), 1))
    with pytest.raises(rules.RuleError, match=rf"sky130\.yaml:{n}: {message}"):
        rules.load(_copy(tmp_path, text))
