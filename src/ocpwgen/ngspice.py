"""Running ngspice on the IHP SG13G2 kit: corners, .spiceinit, parallel runs, .meas parsing."""
from __future__ import annotations

import functools
import hashlib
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


RC_NOMINAL = "nominal"


@dataclass(frozen=True)
class Corner:
    """A process corner with the supply and temperature that go with it, and the
    extraction (RC) corner paired with it: a variant of the kit's Magic extraction style
    `ngspice` (libs.tech/magic/ihp-sg13g2-extract.tech, `style ngspice variants
    (),(lvs),(hrhc),(lrhc),(hrlc),(lrlc)`): "nominal" for (), else hrhc/lrlc/... as written."""
    name: str
    mos: str
    cap: str
    res: str
    vdd: float
    temp: float
    rc: str = RC_NOMINAL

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
    """typ; slow = ss with the low supply and the hot end; fast = ff, high supply, cold end.
    Extraction corners: typ nominal, slow hrhc (high R, high C), fast lrlc (low R, low C)."""
    return {
        "typ": Corner("typ", "mos_tt", "cap_typ", "res_typ", 1.2, 27.0, RC_NOMINAL),
        "slow": Corner("slow", "mos_ss", "cap_wcs", "res_wcs", i.vdd_min, i.temp_max, "hrhc"),
        "fast": Corner("fast", "mos_ff", "cap_bcs", "res_bcs", i.vdd_max, i.temp_min, "lrlc"),
    }


OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")     # kit OpenVAF models every deck loads
SPICEINIT_SETTINGS = ("set ngbehavior=hsa", "set num_threads=1")


def write_spiceinit(run_dir: Path) -> None:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = list(SPICEINIT_SETTINGS) + [f"setcs sourcepath = ( $sourcepath {models} )"]
    lines += [f"osdi '{osdi / n}.osdi'" for n in OSDI]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def model_files(root: Path | None = None) -> list[Path]:
    """The kit files the decks load: every libs.tech/ngspice/models/*.lib (the corner
    libraries and everything they .include) and the osdi files of write_spiceinit."""
    ng = Path(root or kit_root()) / "libs.tech" / "ngspice"
    files = sorted((ng / "models").glob("*.lib"))
    if not files:
        raise FileNotFoundError(f"no model libraries in {ng / 'models'}")
    osdi = [ng / "osdi" / f"{n}.osdi" for n in OSDI]
    missing = [str(f) for f in osdi if not f.is_file()]
    if missing:
        raise FileNotFoundError(f"kit osdi models missing: {missing}")
    return files + osdi


def ngspice_version() -> str:
    """The version lines of `ngspice -v` (e.g. 'ngspice-45 : Circuit level simulation
    program; Compiled with KLU Direct Linear Solver')."""
    p = subprocess.run([ngspice_path(), "-v"], capture_output=True, text=True)
    keep = [ln.strip("* \t") for ln in (p.stdout + p.stderr).splitlines()
            if re.search(r"ngspice-\S+|compiled with", ln, re.I)]
    if not keep:
        raise RuntimeError(f"`ngspice -v` printed no version (rc={p.returncode}):\n{p.stdout}{p.stderr}")
    return "; ".join(keep)


def _toolchain_key(version: str, root: Path) -> str:
    h = hashlib.sha256()
    h.update(version.encode() + b"\0")
    h.update("\n".join(SPICEINIT_SETTINGS).encode() + b"\0")
    for f in model_files(root):
        h.update(str(f.relative_to(root)).encode() + b"\0")
        h.update(hashlib.sha256(f.read_bytes()).digest())
    return f"{version.split()[0]} models-sha256:{h.hexdigest()}"


@functools.cache
def _toolchain_key_cached(exe: str, root: str) -> str:
    return _toolchain_key(ngspice_version(), Path(root))


def toolchain_key() -> str:
    """What a simulation result depends on besides its deck: the ngspice version and a
    sha256 over the content (and kit-relative names) of the kit model files the decks load
    (model_files) and the .spiceinit settings. Computed once per process for each
    (ngspice executable, kit root); a simulation result cache keys on it with the deck."""
    return _toolchain_key_cached(ngspice_path(), str(kit_root()))


toolchain_key.cache_clear = _toolchain_key_cached.cache_clear   # type: ignore[attr-defined]


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


@dataclass
class RunResult:
    deck: Path
    values: dict[str, float]
    seconds: float            # wall time of the run
    log: str
    ok: bool
    cpu: float = 0.0          # CPU seconds of the ngspice process (user + system)
    reason: str = ""          # why the run gave nothing (exit, a missing measurement)


def asked_measurements(deck: Path) -> list[str]:
    """Names (lower case) of the .meas lines of a deck, and of the bench.cir beside a
    control driver (.sp) that sources it."""
    texts = [deck.read_text(errors="replace")]
    bench = deck.parent / "bench.cir"
    if deck.suffix == ".sp" and bench.is_file():
        texts.append(bench.read_text(errors="replace"))
    return [n.lower() for t in texts
            for n in re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)", t, re.M | re.I)]


def run_deck(deck: Path) -> RunResult:
    """Run one batch deck in its own directory; collect every `name = value` it prints.
    A run counts (ok, values kept) only with ngspice's exit 0 and every measurement the
    deck asks for (asked_measurements); otherwise its values are dropped and `reason`
    says why, so no caller reads a figure from a run that failed.
    No wall-clock limit: a run is bounded by its deck (periods, iterations)."""
    run_dir = deck.parent
    write_spiceinit(run_dir)
    t0 = time.time()
    log_file = run_dir / (deck.stem + ".log")
    with open(log_file, "w") as f:
        p = subprocess.Popen([ngspice_path(), "-b", deck.name], cwd=run_dir, stdout=f,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             env={**os.environ, "PDK": "ihp-sg13g2"})
        _, status, usage = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    log = log_file.read_text(errors="replace")
    ok = p.returncode == 0
    vals: dict[str, float] = {}
    for m in _MEAS.finditer(log):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    missing = [n for n in asked_measurements(deck) if n not in vals]
    reason = (f"ngspice exit {p.returncode}" if p.returncode != 0 else
              f"no measurement {', '.join(missing[:4])}" if missing else
              "no value printed and an error in the log"
              if re.search(r"error|failed", log, re.I) and not vals else "")
    if reason:
        ok, vals = False, {}
    return RunResult(deck, vals, time.time() - t0, log, ok, usage.ru_utime + usage.ru_stime,
                     reason)


def _on_terminal() -> bool:
    import sys
    return sys.stdout.isatty()


# A run group that is not on a terminal prints a line at every tenth of its runs (and at
# its end) with the count, the elapsed time and the CPU seconds: a log shows progress.
PROGRESS_LINES = 10


def deck_weight(deck: Path) -> float:
    """A guess of a run's cost for ordering (not a measurement): the simulated time of its
    .tran line, doubled for a bench with a noise source (trrandom: a sample every 40 ns)
    and for the reference settings (chgtol 1e-17: about twice the time points); a driver
    deck (mc.sp) is weighed by the bench.cir beside it. 0 when no .tran line is read."""
    f = deck.parent / "bench.cir" if deck.suffix == ".sp" else deck
    try:
        text = f.read_text(errors="replace")
    except OSError:
        return 0.0
    m = re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M | re.I)
    try:
        w = float(m.group(1)) if m else 0.0
    except ValueError:       # a value with a unit suffix: order it as unknown
        return 0.0
    if "trrandom" in text:
        w *= 2
    if "chgtol=1e-17" in text:
        w *= 2
    return w


def run_many(decks: list[Path], label: str = "ngspice", jobs: int | None = None) -> list[RunResult]:
    """Run decks in parallel over all cores (one ngspice thread each); results in input
    order. On a terminal a progress bar; otherwise one line per tenth of the group."""
    jobs = jobs or len(os.sched_getaffinity(0)) or 1
    results: list[RunResult | None] = [None] * len(decks)
    n, t0 = len(decks), time.time()
    if not n:
        return []
    head = f"{label} ({n} runs, {jobs} jobs)"
    marks = {max(1, round(n * k / PROGRESS_LINES)) for k in range(1, PROGRESS_LINES + 1)}
    with ThreadPoolExecutor(jobs) as pool:
        # the longest runs first (deck_weight), so that no long run starts last while
        # the other cores stand idle; results stay in input order
        order = sorted(range(n), key=lambda k: -deck_weight(decks[k]))
        futs = {pool.submit(run_deck, decks[k]): k for k in order}
        if _on_terminal():
            from rich.progress import Progress
            with Progress(transient=False) as prog:
                task = prog.add_task(head, total=n)
                for f in as_completed(futs):
                    results[futs[f]] = f.result()
                    prog.advance(task)
        else:
            done = 0
            for f in as_completed(futs):
                results[futs[f]] = f.result()
                done += 1
                if done in marks:
                    cpu = sum(r.cpu for r in results if r is not None)
                    print(f"{head}: {done}/{n} done, {time.time() - t0:.0f} s elapsed, "
                          f"{cpu:.0f} CPU-s", flush=True)
    return results  # type: ignore[return-value]
