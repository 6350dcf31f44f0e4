"""Post-layout transfer rows at typ, slow and fast (the extracted humidity top; three
corners of three points each, about 20 min of transients on 2 cores): `make long`. make check
holds the same bench at typ (tests/test_extract.py)."""
from __future__ import annotations

import pytest

from conftest import built
from ocpwgen import unmet
from ocpwgen.extract import extracted_netlists


@pytest.fixture(scope="module")
def humidity(tmp_path_factory):
    from ocpwgen.ngspice import corners_of
    v, d = built(tmp_path_factory, "humidity")
    return v, d, extracted_netlists(v, d, corners_of(v.interface))


def test_post_layout_transfer_rows_at_three_corners(humidity, tmp_path):
    """Issue 7: the extracted top through the specification checker's transfer bench at
    typ, slow and fast (dC = 0, FS / 2 and FS, short form): every transfer row of the frozen
    table holds post-layout (untrimmed sensitivity within 5 % of eq. 6 at typ)."""
    from dataclasses import replace
    from ocpwgen.checker import SHORT, run_checks
    v, d, e = humidity
    form = replace(SHORT, n_points=3, benches=frozenset({"transfer"}))
    # each process corner on the extraction of its paired RC corner (typ nominal, slow hrhc,
    # fast lrlc)
    post = run_checks(v, tmp_path / "post", form, netlist=e, view="extracted")
    for r in post["rows"]:
        print(r["name"], r["corner"], r["view"], r["measured"], r["pass"])
    assert post["info"]["failed_runs"] == [], post["info"]["failed_runs"]
    new, stale = unmet.reconcile(v.name, post["rows"])
    assert not new and not stale, unmet.explain(new, stale)
