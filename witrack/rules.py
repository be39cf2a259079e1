"""The rule table: the only home of every rule number witrack uses.

The table is YAML keyed by the kit's rule names. It is validated as a whole on load, because a
wrong rule value does not fail loudly: it produces layouts that look fine and fail sign-off
(or, worse, a lowered value that a harness then trusts). So a missing, unknown, non-numeric,
negative or off-grid value stops here with the rule key and the file line.

The table also says, in its `kit` block, where the kit's own files state each rule: the sign-off
KLayout deck, Magic's tech file, or another kit file (witrack.kitfiles reads them in place).
`kit_check` compares every value with that figure, because a value looser than the kit is a
defect that a rebuild need not show.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from witrack import ROOT, WitrackError, kit, kitfiles

DEFAULT = ROOT / "rules" / "sky130.yaml"

GRID_KEY = "x.1"
AREA_KEYS = frozenset({"li.6", "m1.6", "nsd.10b", "psd.10b"})
"""Areas (um^2) are not lengths, so the 0.005 um grid check does not apply to them."""
MAX_KEYS = frozenset({"LU.2"})
"""Maximum distances: the larger value is the looser one."""
EXACT_KEYS = frozenset({"licon.1", "ct.1"})
"""Exact sizes (contacts): any other value is wrong, larger as much as smaller."""
KIT_KEY = "kit"
"""The table's one key that is not a rule: where the kit states each rule (see KitRef)."""

KNOWN = frozenset({
    "x.1", "nwell.1", "nwell.2a",
    "difftap.1", "difftap.2", "difftap.2_sc", "difftap.3", "difftap.8", "difftap.9",
    "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.9", "licon.11", "licon.11_sc", "licon.14", "licon.15",
    "npc.1", "npc.2", "npc.4",
    "nsd.1", "nsd.2", "nsd.5a", "nsd.10b", "psd.1", "psd.2", "psd.5a", "psd.10b",
    "hvtp.1", "hvtp.2",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2", "ct.4",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "LU.2",
})
"""The rule names witrack draws and compacts with. A key outside this set is a typo."""


class RuleError(WitrackError, ValueError):
    """A rule table that cannot be trusted; the message names the key and the file line."""


class KitError(RuleError):
    """The table names a kit statement that the kit file does not hold (or holds no figure in)."""


@dataclass(frozen=True)
class Rules:
    """Validated rule values by kit rule name, in um (areas in um^2), and where the kit states
    each (`kit`, checked against the kit files by kit_check, not on load: a copy of the table
    with a lowered value must still load, so that tests can show what the value would build)."""

    values: dict[str, float]
    source: Path
    kit: dict[str, KitRef]

    def __getitem__(self, key: str) -> float:
        try:
            return self.values[key]
        except KeyError:
            raise RuleError(f"{self.source}: no rule '{key}' in the table") from None

    @property
    def grid(self) -> float:
        return self.values[GRID_KEY]

    def snap_up(self, value: float) -> float:
        """Round a derived length up to the grid (never down: down could break a rule)."""
        g = self.grid
        n = round(value / g)
        if n * g < value - 1e-9:
            n += 1
        return round(n * g, 6)


@dataclass(frozen=True)
class KitRef:
    """Where the kit states one rule of the table (the table's `kit` block).

    file: a key of kitfiles.FILES, or "none" when no kit file states the rule (`why` says so);
    names: the kit's name(s) of the rule in that file; on: layer names that pick, among Magic
    statements of that name, the ones of the devices and layers we draw (1.8 V, not MV, SRAM or
    SONOS); minus: a rule whose kit value to subtract where the kit states only a sum.
    """

    file: str
    names: tuple[str, ...] = ()
    on: frozenset[str] = frozenset()
    minus: str | None = None
    why: str = ""


KIT_FORMAT = "'<file> <name>[,<name>...] [on <layer>[,<layer>...]] [minus <rule>]' or 'none <why>'"


def _kit_ref(text: str, where: str) -> KitRef:
    """Parse one source of the `kit` block; a malformed one stops with its key and line."""
    words = text.split()
    if words[:1] == ["none"]:
        if len(words) < 2:
            raise RuleError(f"{where}: 'none' needs the reason no kit file states the rule")
        return KitRef("none", why=" ".join(words[1:]))
    opts = dict(zip(words[2::2], words[3::2]))
    if len(words) < 2 or len(words) % 2 or set(opts) - {"on", "minus"}:
        raise RuleError(f"{where}: expected {KIT_FORMAT}, got {text!r}")
    if words[0] not in kitfiles.FILES:
        raise RuleError(f"{where}: unknown kit file '{words[0]}' (one of {', '.join(kitfiles.FILES)})")
    on = frozenset(opts["on"].split(",")) if "on" in opts else frozenset()
    return KitRef(words[0], tuple(words[1].split(",")), on, opts.get("minus"))


def _kit_refs(node: yaml.Node, path: Path) -> dict[str, KitRef]:
    """The `kit` block: rule name -> KitRef, each key a known rule, each given once."""
    if not isinstance(node, yaml.MappingNode):
        raise RuleError(f"{path}:{node.start_mark.line + 1}: '{KIT_KEY}' must map rule names to kit sources")
    refs: dict[str, KitRef] = {}
    for knode, vnode in node.value:
        key = knode.value
        where = f"{path}:{knode.start_mark.line + 1}: kit source of '{key}'"
        if key not in KNOWN:
            raise RuleError(f"{where}: no such rule (a typo?)")
        if key in refs:
            raise RuleError(f"{where} is given twice")
        if not isinstance(vnode, yaml.ScalarNode):
            raise RuleError(f"{where}: expected {KIT_FORMAT}")
        refs[key] = _kit_ref(vnode.value, where)
        if refs[key].minus is not None and refs[key].minus not in KNOWN:
            raise RuleError(f"{where}: 'minus {refs[key].minus}' is no rule of the table")
    return refs


@dataclass(frozen=True)
class KitCheck:
    """One rule of the table beside the kit's figure for it.

    kit is None when no kit file states the rule; where is the kit line ("Magic sky130A.tech
    line 4141", plus the subtracted rule if any), name the kit's name of the rule there (or why
    none confirms it); verdict is one of equal, stricter, UNCONFIRMED, LOOSER, DIFFERS.
    """

    rule: str
    ours: float
    kit: float | None
    where: str
    name: str
    verdict: str

    @property
    def failure(self) -> str | None:
        """Why this value may not stand (it would let layouts break the kit's rule), or None."""
        if self.verdict == "LOOSER" and kind(self.rule) == "grid":
            return f"{self.rule} = {self.ours:g} is not a multiple of the kit grid {self.kit:g} ({self.where})"
        if self.verdict == "LOOSER":
            sign = ">" if kind(self.rule) == "max" else "<"
            return f"{self.rule} = {self.ours:g} {sign} kit {self.kit:g} ({self.where})"
        if self.verdict == "DIFFERS":
            return f"{self.rule} = {self.ours:g} != kit {self.kit:g}, an exact size ({self.where})"
        return None


def kind(rule: str) -> str:
    """How a rule's value compares: grid, max, exact, area or min (width, spacing, enclosure)."""
    if rule == GRID_KEY:
        return "grid"
    if rule in MAX_KEYS:
        return "max"
    if rule in EXACT_KEYS:
        return "exact"
    return "area" if rule in AREA_KEYS else "min"


def _verdict(rule: str, ours: float, kit: float) -> str:
    """Compare one value with the kit's by the kind of rule.

    Minimum widths, spacings, enclosures and areas are looser when smaller, maximum distances
    when larger; an exact size is wrong whenever it differs; a grid is stricter only as a whole
    multiple of the kit grid (anything else puts points off it).
    """
    k = kind(rule)
    if abs(ours - kit) <= 1e-9:
        return "equal"
    if k == "exact":
        return "DIFFERS"
    if k == "grid":
        return "LOOSER" if _off_grid(ours, kit) else "stricter"
    looser = ours > kit if k == "max" else ours < kit
    return "LOOSER" if looser else "stricter"


def _kit_statement(rule: str, ref: KitRef, pdk: Path) -> kitfiles.Statement:
    """The statement that binds: among those the reference picks, the strictest figure (the
    first on a tie). A reference that picks none stops: the table names a kit statement that
    is not there, so the value it claims to confirm is not confirmed."""
    picked = [s for s in kitfiles.statements(ref.file, pdk)
              if s.name in ref.names and s.value is not None and (not ref.on or s.items & ref.on)]
    if not picked:
        on = f" on {','.join(sorted(ref.on))}" if ref.on else ""
        raise KitError(f"{rule}: {kitfiles.path_of(ref.file, pdk)} states no figure for "
                       f"{','.join(ref.names)}{on}")
    return (min if kind(rule) == "max" else max)(picked, key=lambda s: s.value)


def _kit_value(rule: str, rules: Rules, pdk: Path) -> tuple[float, str, kitfiles.Statement]:
    """The kit's figure for `rule`, with its kit line and statement."""
    ref = rules.kit[rule]
    if ref.file == "none":
        raise KitError(f"{rule}: subtracted from another rule, but no kit file states it ({ref.why})")
    s = _kit_statement(rule, ref, pdk)
    value, where = s.value, kitfiles.where(ref.file, s.line)
    if ref.minus is not None:
        if rules.kit[ref.minus].minus is not None:
            raise KitError(f"{rule}: minus {ref.minus}, which is itself a difference (one level only)")
        less, _, _ = _kit_value(ref.minus, rules, pdk)
        value, where = value - less, f"{where}, less {ref.minus} {less:g}"
    return round(value, 6), where, s


def kit_check(rules: Rules, pdk: Path | None = None) -> list[KitCheck]:
    """Every rule of the table beside the kit's own figure, in table order (kit files read
    under `pdk`, by default $PDK_ROOT as the sign-off tools see it)."""
    pdk = pdk or kit.pdk_root()
    checks = []
    for rule, ours in rules.values.items():
        ref = rules.kit[rule]
        if ref.file == "none":
            checks.append(KitCheck(rule, ours, None, "", ref.why, "UNCONFIRMED"))
            continue
        theirs, where, s = _kit_value(rule, rules, pdk)
        checks.append(KitCheck(rule, ours, theirs, where, s.name, _verdict(rule, ours, theirs)))
    return checks


def looser_than_kit(rules: Rules, pdk: Path | None = None) -> list[str]:
    """Rules of the table that the kit's own files do not allow, one message each.

    Our table may be stricter than the kit, never looser: a lowered value would make the
    compactor produce layouts that only sign-off could catch, and only where the rule bites.
    Where it bites nowhere yet, nothing else sees it: difftap.8 lowered to 0.10 only loosened
    the retargeter's band guard, and every cell rebuilt and passed. So every rule is compared,
    not only those the sign-off deck happens to name.
    """
    return [c.failure for c in kit_check(rules, pdk) if c.failure is not None]


def _off_grid(value: float, grid: float) -> bool:
    n = round(value / grid)
    return abs(n * grid - value) > 1e-9


def load(path: Path | str = DEFAULT) -> Rules:
    """Read and validate a rule table; raise RuleError naming key and line on any defect."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise RuleError(f"{path}: cannot read rule table ({exc.strerror})") from None
    try:
        node = yaml.compose(text)
    except yaml.YAMLError as exc:
        raise RuleError(f"{path}: not valid YAML: {exc}") from None
    if not isinstance(node, yaml.MappingNode):
        raise RuleError(f"{path}: the rule table must be a mapping of rule name to value")

    values: dict[str, float] = {}
    lines: dict[str, int] = {}
    kit: dict[str, KitRef] | None = None
    for knode, vnode in node.value:
        key, line = knode.value, knode.start_mark.line + 1
        where = f"{path}:{line}: rule '{key}'"
        if key == KIT_KEY:
            if kit is not None:
                raise RuleError(f"{path}:{line}: '{KIT_KEY}' is given twice")
            kit = _kit_refs(vnode, path)
            continue
        if key not in KNOWN:
            raise RuleError(f"{where} is unknown (a typo?); known rules: {', '.join(sorted(KNOWN))}")
        if key in values:
            raise RuleError(f"{where} is given twice (first at line {lines[key]})")
        if not isinstance(vnode, yaml.ScalarNode) or vnode.tag.endswith(":bool"):
            raise RuleError(f"{where} must be a number in um, got {vnode.value!r}")
        try:
            value = float(vnode.value)
        except ValueError:
            raise RuleError(f"{where} must be a number in um, got {vnode.value!r}") from None
        if value < 0:
            raise RuleError(f"{where} is negative ({value})")
        values[key], lines[key] = value, line

    missing = sorted(KNOWN - values.keys())
    if missing:
        raise RuleError(f"{path}: missing rule(s): {', '.join(missing)}")
    unsourced = sorted(KNOWN - (kit or {}).keys())
    if unsourced:
        raise RuleError(f"{path}: no kit source in '{KIT_KEY}' for rule(s): {', '.join(unsourced)} "
                        f"(give {KIT_FORMAT})")
    grid = values[GRID_KEY]
    if grid <= 0:
        raise RuleError(f"{path}:{lines[GRID_KEY]}: rule '{GRID_KEY}' (grid) must be positive")
    for key, value in values.items():
        if key not in AREA_KEYS and _off_grid(value, grid):
            raise RuleError(f"{path}:{lines[key]}: rule '{key}' = {value} is off the {grid} um grid")
    return Rules(values, path, kit)
