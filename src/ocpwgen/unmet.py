"""The one list of unmet figures (data/unmet.toml): every row the design misses, and every
row, cell, variant, view, bench and fault of the brief not built or not run yet.

The list is held to the truth by the tests that measure: a row that fails and is not listed
is a new miss; a listed row that a run measured and that passes is a stale entry
(`reconcile`). Both fail the test. `make check` prints the whole list at its end."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIST_FILE = Path(__file__).parent / "data" / "unmet.toml"
VIEWS = ("schematic", "extracted", "layout", "model", "fault", "flow", "phase2")
KINDS = ("miss", "not built", "not run")
STATUSES = ("open", "out of reach")


class UnmetListError(ValueError):
    """The list file breaks one of its rules."""


@dataclass(frozen=True)
class Attempt:
    what: str
    figure: str


@dataclass(frozen=True)
class Entry:
    variant: str          # humidity, mems, touch, or all
    view: str             # VIEWS
    item: str             # spec row, checker row, or the brief's item
    corner: str           # the checker's corner text ("typ", "typ in1", ...) or "-"
    limit: str
    best: str             # best figure measured, with unit, or "not built" / "not run"
    command: str          # what measures it
    kind: str             # KINDS
    status: str           # STATUSES
    attempts: tuple[Attempt, ...] = ()
    analysis: str = ""
    issue: int | None = None  # the issue that will take it off the list

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.variant, self.view, self.item, self.corner)

    @property
    def corners(self) -> tuple[str, ...]:
        """An entry may hold several corners of one row ("slow, fast"): each is a key."""
        return tuple(c.strip() for c in self.corner.split(","))

    def keys(self) -> list[tuple[str, str, str, str]]:
        return [(self.variant, self.view, self.item, c) for c in self.corners]

    def line(self) -> str:
        return (f"{self.variant} | {self.view} | {self.item} | {self.corner} | limit {self.limit} "
                f"| best {self.best} | {self.kind}, {self.status}"
                + (f", issue {self.issue}" if self.issue else ""))


_REQUIRED = ("variant", "view", "item", "corner", "limit", "best", "command", "kind", "status")


def parse(text: str, source: str = "unmet.toml") -> list[Entry]:
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise UnmetListError(f"{source}: not valid TOML ({e})") from None
    if "entry" not in d:      # an empty or cut file is not an empty list
        raise UnmetListError(f"{source}: no [[entry]] table (a list with no entry is written "
                             "`entry = []`)")
    out, seen = [], set()
    for k, raw in enumerate(d["entry"]):
        where = f"{source}: entry {k + 1}"
        missing = [f for f in _REQUIRED if not isinstance(raw.get(f), str) or not raw[f].strip()]
        if missing:
            raise UnmetListError(f"{where}: missing or empty {', '.join(missing)}")
        extra = set(raw) - set(_REQUIRED) - {"attempts", "analysis", "issue"}
        if extra:
            raise UnmetListError(f"{where}: unknown key {sorted(extra)[0]!r}")
        atts = []
        for a in raw.get("attempts", []):
            if not (isinstance(a, dict) and set(a) == {"what", "figure"}):
                raise UnmetListError(f"{where}: an attempt is {{what = ..., figure = ...}}, got {a!r}")
            atts.append(Attempt(str(a["what"]), str(a["figure"])))
        e = Entry(*(raw[f].strip() for f in _REQUIRED), attempts=tuple(atts),
                  analysis=str(raw.get("analysis", "")).strip(), issue=raw.get("issue"))
        for field, allowed in (("view", VIEWS), ("kind", KINDS), ("status", STATUSES)):
            if getattr(e, field) not in allowed:
                raise UnmetListError(f"{where}: {field} = {getattr(e, field)!r} is not one of "
                                     f"{', '.join(allowed)}")
        if e.status == "out of reach" and (len(e.attempts) < 3 or not e.analysis):
            raise UnmetListError(f"{where}: 'out of reach' needs an analysis and three recorded "
                                 f"attempts ({len(e.attempts)} given)")
        for key in e.keys():
            if key in seen:
                raise UnmetListError(f"{where}: {' / '.join(key)} listed twice")
            seen.add(key)
        out.append(e)
    return out


def load(path: Path | None = None) -> list[Entry]:
    p = Path(path or LIST_FILE)
    return parse(p.read_text(), p.name)


def of_variant(name: str, entries: list[Entry] | None = None) -> list[Entry]:
    return [e for e in (load() if entries is None else entries) if e.variant in (name, "all")]


def row_key(variant: str, row: dict) -> tuple[str, str, str, str]:
    return (variant, row.get("view", "schematic"), row["name"], row["corner"])


# figures seen in this process (tests, CLI): key -> (measured, pass)
SEEN: dict[tuple[str, str, str, str], tuple[float | None, bool | None]] = {}


def record(variant: str, rows: list[dict]) -> None:
    for r in rows:
        if r.get("pass") is not None:
            SEEN[row_key(variant, r)] = (r.get("measured"), r["pass"])


def reconcile(variant: str, rows: list[dict], entries: list[Entry] | None = None
              ) -> tuple[list[dict], list[Entry]]:
    """(new misses, stale entries) of `rows` (checker rows: name, corner, view, measured,
    pass) against the list (or `entries`, e.g. a test's own). A row with pass None (not held
    at that corner) says nothing."""
    if entries is None:       # the real list: this run's figures go beside its entries
        entries = load()
        record(variant, rows)
    listed = {k: e for e in entries for k in e.keys()}
    new = [r for r in rows if r.get("pass") is False and row_key(variant, r) not in listed]
    passing = {row_key(variant, r) for r in rows if r.get("pass") is True}
    failing = {row_key(variant, r) for r in rows if r.get("pass") is False}
    stale: list[Entry] = []
    for k in sorted(passing - failing):
        if k in listed and listed[k] not in stale:
            stale.append(listed[k])
    return new, stale


def explain(new: list[dict], stale: list[Entry]) -> str:
    """One message for an assertion: what to add to the list and what to take off it."""
    parts = []
    for r in new:
        m = r.get("measured")
        parts.append(f"new miss (add it to {LIST_FILE.name} or fix it): {r['name']} "
                     f"{r.get('view', 'schematic')} {r['corner']} measured "
                     f"{'missing' if m is None else f'{m:.4g}'} against {r.get('limit')}")
    for e in stale:
        now = [(k[3], SEEN[k][0]) for k in e.keys() if SEEN.get(k, (None, None))[1] is True]
        figs = ", ".join(f"{c} {'-' if m is None else f'{m:.4g}'}" for c, m in now)
        parts.append(f"stale entry (passes now: take it off {LIST_FILE.name} or narrow its corners): "
                     f"{' / '.join(e.key)} measured {figs} against {e.limit}")
    return "; ".join(parts)


def summary(entries: list[Entry] | None = None, title: str = "Unmet figures") -> list[str]:
    """The printed list: a count line, then one line per entry with this run's figure."""
    entries = load() if entries is None else entries
    misses = sum(e.kind == "miss" for e in entries)
    confirmed = [e for e in entries if any(SEEN.get(k, (None, None))[1] is False for k in e.keys())]
    head = (f"{title}: {len(entries)} entries ({misses} measured misses, "
            f"{len(entries) - misses} not built or not run)")
    if SEEN:
        head += f"; this run re-measured {len(confirmed)} of them, still failing"
    lines = [head]
    for e in entries:
        seen = [(k[3], SEEN[k]) for k in e.keys() if k in SEEN]
        now = "; ".join(f"{c if len(e.corners) > 1 else ''}{' ' if len(e.corners) > 1 else ''}"
                        f"{'missing' if m is None else f'{m:.4g}'} {'PASS' if ok else 'FAIL'}"
                        for c, (m, ok) in seen)
        lines.append(e.line() + (f"  [this run: {now}]" if now else ""))
    return lines


# ---- what the brief asks to be measured, per variant and view -----------------------------
SIM_VIEWS = ("schematic", "extracted")


def row_corners(v, row, form) -> list[str]:
    """The checker's corner texts at which `form` holds spec row `row` of variant `v`."""
    if row.bench == "parasitic":
        return [f"{c} in{k}" for c in form.parasitic_corners for k in (1, 2) if row.applies(c)]
    if row.bench == "drift":
        return [c for c in form.drift_corners if row.applies(c)]
    corners = [c for c in form.corners if row.applies(c)]
    if row.bench == "trim":
        corners += [f"{c}@{t:g}C" for c, t in form.trim_temps]
    return corners


def universe(variants, form) -> set[tuple[str, str, str, str]]:
    """Every (variant, view, row, corner) of the brief: each simulated row of each table at
    every corner of `form` in the schematic and extracted views, and the layout rows (area,
    DRC, LVS) of each variant's top."""
    keys = set()
    for v in variants:
        for r in v.spec:
            if r.bench in ("layout", "drc", "lvs"):
                keys.add((v.name, "layout", r.name, "top"))
                continue
            for view in SIM_VIEWS:
                keys |= {(v.name, view, r.name, c) for c in row_corners(v, r, form)}
    return keys


def listed_keys(entries: list[Entry] | None = None) -> set[tuple[str, str, str, str]]:
    return {k for e in (load() if entries is None else entries) for k in e.keys()}
