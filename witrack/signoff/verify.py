"""Exit non-zero unless every sign-off JSON of the given libraries exists and passed, and the
rule table is nowhere looser than the kit (the deck, Magic's tech file or the other kit file the
table names for each rule: witrack.rules.kit_check).

The Makefile lets a failing check write its JSON and carry on, so that the report shows every
failure at once; this is the gate that then fails the build.
"""
import sys
from pathlib import Path

from witrack import cli, kitfiles, rules

from .checks import ARRAY
from .paths import REPO, Lib
from .report import load

CELL_CHECKS = ("tapped", "drc_magic", "drc_klayout", "lvs", "xor", "markers")
ARRAY_CHECKS = ("drc_magic", "drc_klayout")


def failures(lib: Lib) -> list[str]:
    bad = []
    for cell, checks in [*((c, CELL_CHECKS) for c in lib.cells()), (ARRAY, ARRAY_CHECKS)]:
        for check in checks:
            r = load(lib, cell, check)
            if r is None or not r["pass"]:
                bad.append(f"{lib.name} {cell} {check}: {'missing' if r is None else 'FAIL'}")
                bad += [f"  {e}" for e in (r or {}).get("errors", [])]
    return bad


def table_failures(table: Path = rules.DEFAULT) -> list[str]:
    """The rule table's values that the kit does not allow, as verify prints them. A table that
    cannot be compared (it names a kit statement the kit does not hold) fails the same way."""
    try:
        return [f"rule table looser than the kit: {f}" for f in rules.looser_than_kit(rules.load(table))]
    except (rules.RuleError, kitfiles.KitFileError) as exc:
        return [f"rule table not checked against the kit: {exc}"]


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    bad = table_failures()
    bad += [f for name in argv for f in failures(Lib.load(name, REPO))]
    for line in bad:
        print(line, file=sys.stderr)
    print(f"sign-off: {'FAILED' if bad else 'clean'} ({', '.join(argv)})")
    return 1 if bad else 0


if __name__ == "__main__":
    cli.run(main)
