"""The list of unmet figures (src/ocpwgen/data/unmet.toml): well formed, complete (every row
of every table at every corner of the full form, in the schematic and extracted views, and
each variant's layout rows, is either measured by `make check` or listed), and the
reconciliation that holds it to the truth catches a new miss and a stale entry."""
from __future__ import annotations

import pytest

from ocpwgen import VARIANTS, unmet
from ocpwgen.checker import FULL, SHORT

TRANSFER_ROWS = ("total_current", "ca_current", "sensitivity_untrimmed", "inl")


def make_check_keys() -> set[tuple[str, str, str, str]]:
    """What make check measures and holds against the list (by test):
    test_check: humidity schematic, short form; test_build_layout: humidity top DRC, LVS,
    area; test_extract: humidity extracted transfer rows at typ; test_regulation: mems and
    touch schematic transfer rows at typ."""
    h = VARIANTS["humidity"]
    keys = {k for k in unmet.universe([h], SHORT) if k[1] == "schematic"}
    keys |= {("humidity", "layout", r, "top") for r in ("area", "drc_errors", "lvs_errors")}
    keys |= {("humidity", "extracted", r, "typ") for r in TRANSFER_ROWS}
    keys |= {(n, "schematic", r, "typ") for n in ("mems", "touch") for r in TRANSFER_ROWS}
    return keys


def test_list_is_well_formed():
    entries = unmet.load()
    assert entries, "the list is empty: every row would have to be built and met"
    for e in entries:
        assert e.variant in (*VARIANTS, "all"), e
        if e.status == "out of reach":
            assert len(e.attempts) >= 3 and e.analysis, e
        if e.kind == "miss":
            assert e.best not in ("not built", "not run"), f"a miss states its best figure: {e.key}"
            assert e.command, e


def test_every_row_of_the_brief_is_measured_or_listed():
    """universe(FULL) = every row of every table at every corner, both views, plus layout."""
    want = unmet.universe(VARIANTS.values(), FULL)
    missing = sorted(want - make_check_keys() - unmet.listed_keys())
    assert not missing, f"{len(missing)} rows neither in make check nor listed, e.g. {missing[:6]}"


def test_rows_measured_by_make_check_are_listed_only_as_misses():
    measured = make_check_keys()
    wrong = [e.key for e in unmet.load() if e.kind != "miss" and set(e.keys()) & measured]
    assert not wrong, f"make check measures these: list them as 'miss' with the figure: {wrong}"


def test_list_names_the_brief_items_not_built():
    """Phase 2, the other variants' models and the brief's named fault checks."""
    items = {(e.variant, e.view, e.item) for e in unmet.load()}
    for want in [("all", "phase2", "counter readout synthesised with Yosys"),
                 ("all", "phase2", "four-channel multiplexed tile"),
                 ("all", "phase2", "3.3 V sg13_hv option"),
                 ("mems", "model", "Verilog-A model characterised"),
                 ("touch", "model", "Verilog-A model characterised")]:
        assert want in items, want


# ---- the mechanism on hand-made rows -------------------------------------------------------

LIST = """
[[entry]]
variant = "humidity"
view = "extracted"
item = "inl"
corner = "typ, slow"
limit = "<= 0.5 %FS"
best = "0.6 %FS"
command = "x"
kind = "miss"
status = "open"
"""


def _row(name, corner, passed, view="extracted", measured=1.0):
    return {"name": name, "corner": corner, "view": view, "measured": measured, "pass": passed,
            "limit": "x"}


def test_reconcile_new_miss_and_stale_entry():
    entries = unmet.parse(LIST)
    seen = dict(unmet.SEEN)
    new, stale = unmet.reconcile("humidity", [_row("inl", "typ", False)], entries)
    assert new == [] and stale == []                             # listed miss, still failing
    new, stale = unmet.reconcile("humidity", [_row("inl", "fast", False)], entries)
    assert [r["corner"] for r in new] == ["fast"] and stale == []  # not listed at fast: new
    new, stale = unmet.reconcile("humidity", [_row("inl", "slow", True)], entries)
    assert new == [] and [e.item for e in stale] == ["inl"]       # passes now: stale
    new, stale = unmet.reconcile("humidity", [_row("inl", "slow", None)], entries)
    assert new == [] and stale == []                             # not held there: says nothing
    new, stale = unmet.reconcile("humidity", [_row("inl", "typ", False, view="schematic")], entries)
    assert len(new) == 1                                         # another view is another row
    new, stale = unmet.reconcile("mems", [_row("inl", "typ", False)], entries)
    assert len(new) == 1                                         # another variant too
    assert "stale entry" in unmet.explain([], [entries[0]])
    assert unmet.SEEN == seen, "hand-made rows must not stand beside the real list's entries"


@pytest.mark.parametrize("edit, words", [
    (('status = "open"', 'status = "out of reach"'), "three recorded attempts"),
    (('kind = "miss"', 'kind = "maybe"'), "kind"),
    (('view = "extracted"', 'view = "nokit"'), "view"),
    (('best = "0.6 %FS"\n', ''), "best"),
    (('command = "x"', 'command = "x"\nextra = 1'), "unknown key"),
    (('corner = "typ, slow"', 'corner = "typ, typ"'), "listed twice"),
])
def test_list_rules(edit, words):
    with pytest.raises(unmet.UnmetListError, match=words):
        unmet.parse(LIST.replace(*edit))


def test_out_of_reach_with_three_attempts_and_analysis_is_accepted():
    text = LIST.replace('status = "open"', 'status = "out of reach"\nanalysis = "why"\nattempts = ['
                        + ", ".join(f'{{what = "a{k}", figure = "f{k}"}}' for k in range(3)) + "]")
    (e,) = unmet.parse(text)
    assert e.status == "out of reach" and len(e.attempts) == 3


def test_summary_prints_every_entry_with_a_count():
    entries = unmet.parse(LIST)
    lines = unmet.summary(entries)
    assert lines[0].startswith("Unmet figures: 1 entries") and len(lines) == 2
    assert "inl" in lines[1] and "0.6 %FS" in lines[1]


def test_cli_prints_a_variants_entries(capsys):
    """`ocpwgen unmet mems` (and the tail of `ocpwgen check/signoff mems`) prints mems's
    entries and those of all variants, with the count first."""
    from ocpwgen.cli import main
    assert main(["unmet", "mems"]) == 0
    out = capsys.readouterr().out.splitlines()
    want = unmet.of_variant("mems")
    assert out[0].startswith(f"Unmet figures of mems: {len(want)} entries")
    assert len(out) == len(want) + 1
    assert all(ln.split(" | ")[0] in ("mems", "all") for ln in out[1:])
    assert main(["unmet", "nokit"]) == 2


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled"])
def test_a_missing_or_garbled_list_file_fails(tmp_path, kind):
    """The list's input removed, emptied or cut: loading it raises, so the summary the
    suite prints and every reconcile against it fail instead of reading an empty list
    (a list with no entry is written `entry = []`)."""
    p = tmp_path / "unmet.toml"
    if kind == "empty":
        p.write_text("")
    elif kind == "garbled":
        p.write_text(LIST[: len(LIST) // 2])
    with pytest.raises((OSError, unmet.UnmetListError)):
        unmet.load(p)
