"""Running ngspice on the IHP SG13G2 kit: corners, .spiceinit, parallel runs, .meas parsing."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .spec import Interface


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice").is_dir():
        raise FileNotFoundError(f"IHP SG13G2 kit not found at {root} (set PDK_ROOT)")
    return root


def ngspice_path() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise FileNotFoundError("ngspice not on PATH")
    return exe


@dataclass(frozen=True)
class Corner:
    """A process corner with the supply and temperature that go with it."""
    name: str
    mos: str
    cap: str
    res: str
    vdd: float
    temp: float

    def lib_lines(self, mismatch: bool = False) -> str:
        suffix = "_mismatch" if mismatch else ""
        return (f".lib cornerMOSlv.lib {self.mos}{suffix}\n"
                f".lib cornerCAP.lib {self.cap}{suffix}\n"
                f".lib cornerRES.lib {self.res}{suffix}\n")

    @property
    def cap_factor(self) -> float:
        """The corner's cmim capacitance factor (cap_cpara of the kit's cornerCAP.lib)."""
        return cap_corner_factor(self.cap)


def cap_corner_factor(lib: str) -> float:
    """cap_cpara of section `lib` in the kit's cornerCAP.lib (1.0 typ, 1.1 wcs, 0.9 bcs)."""
    import re
    text = (kit_root() / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib").read_text()
    m = re.search(rf"^\.LIB\s+{re.escape(lib)}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    v = m and re.search(r"\.param\s+cap_cpara\s*=\s*([0-9.eE+-]+)", m.group(1))
    if not v:
        raise ValueError(f"cap corner {lib!r}: no cap_cpara in the kit's cornerCAP.lib")
    return float(v.group(1))


def corners_of(i: Interface) -> dict[str, Corner]:
    """typ; slow = ss with the low supply and the hot end; fast = ff, high supply, cold end."""
    return {
        "typ": Corner("typ", "mos_tt", "cap_typ", "res_typ", 1.2, 27.0),
        "slow": Corner("slow", "mos_ss", "cap_wcs", "res_wcs", i.vdd_min, i.temp_max),
        "fast": Corner("fast", "mos_ff", "cap_bcs", "res_bcs", i.vdd_max, i.temp_min),
    }


def write_spiceinit(run_dir: Path) -> None:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = ["set ngbehavior=hsa", "set num_threads=1",
             f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{osdi / n}.osdi'" for n in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


@dataclass
class RunResult:
    deck: Path
    values: dict[str, float]
    seconds: float
    log: str
    ok: bool


def run_deck(deck: Path, timeout: float = 3600.0) -> RunResult:
    """Run one batch deck in its own directory; collect every `name = value` it prints."""
    run_dir = deck.parent
    write_spiceinit(run_dir)
    t0 = time.time()
    try:
        p = subprocess.run([ngspice_path(), "-b", deck.name], cwd=run_dir, capture_output=True,
                           text=True, timeout=timeout, env={**os.environ, "PDK": "ihp-sg13g2"})
        log = p.stdout + p.stderr
        ok = p.returncode == 0
    except subprocess.TimeoutExpired as e:
        log = f"timeout after {timeout} s\n{e.stdout or ''}"
        ok = False
    (run_dir / (deck.stem + ".log")).write_text(log)
    vals: dict[str, float] = {}
    for m in _MEAS.finditer(log):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    if re.search(r"error|failed", log, re.I) and not vals:
        ok = False
    return RunResult(deck, vals, time.time() - t0, log, ok)


def run_many(decks: list[Path], label: str = "ngspice", jobs: int | None = None) -> list[RunResult]:
    """Run decks in parallel over all cores with a progress bar; results in input order."""
    from rich.progress import Progress
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    results: list[RunResult | None] = [None] * len(decks)
    with Progress(transient=False) as prog, ThreadPoolExecutor(jobs) as pool:
        task = prog.add_task(f"{label} ({len(decks)} runs, {jobs} jobs)", total=len(decks))
        futs = {pool.submit(run_deck, d): k for k, d in enumerate(decks)}
        for f in as_completed(futs):
            results[futs[f]] = f.result()
            prog.advance(task)
    return results  # type: ignore[return-value]
