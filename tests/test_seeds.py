"""Fixed seeds give the same run: the injected noise of the jitter bench (benches.noise_source)
and the mismatch of the Monte Carlo, each driven by benches.driver_deck, repeat exactly for one
seed and differ for another (ngspice 45's trnoise did not: it ignored setseed)."""
from __future__ import annotations

from pathlib import Path

from conftest import need
from ocpwgen import benches as bn
from ocpwgen.ngspice import run_deck

RC = """* seeded noise into an RC
{source}
R1 a 0 1meg
C1 a 0 1p
.tran 1n 2u
.meas tran v1 find v(a) at=0.5u
.meas tran v2 find v(a) at=1.5u
.end
"""


def _run(tmp: Path, tag: str, seed: int) -> tuple[float, float]:
    d = tmp / tag
    d.mkdir()
    (d / "bench.cir").write_text(RC.format(source=bn.noise_source("IN", "0", "a", 1e-24, 20e-9)))
    (d / "mc.sp").write_text(bn.driver_deck(seed))
    r = run_deck(d / "mc.sp")
    return r.values["v1"], r.values["v2"]


def test_noise_source_follows_the_seed(tmp_path):
    need("ngspice")
    a, b, c = _run(tmp_path, "a", 3), _run(tmp_path, "b", 3), _run(tmp_path, "c", 4)
    assert a == b, (a, b)
    assert a != c, "another seed must give another sequence"
    assert all(abs(x) > 0 for x in a)
