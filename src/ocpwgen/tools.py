"""The tools and kit the commands and tests need, and one line naming what is missing."""
from __future__ import annotations

import importlib.util
import os
import shutil
from pathlib import Path


def kit_dir() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


_CHECKS = {
    "ngspice": (lambda: shutil.which("ngspice") is not None,
                "ngspice not found on PATH (ngspice 45 is needed)"),
    "magic": (lambda: shutil.which("magic") is not None,
              "magic not found on PATH (Magic is needed for extraction)"),
    "openvaf": (lambda: shutil.which("openvaf") is not None,
                "openvaf not found on PATH (OpenVAF is needed for the Verilog-A model)"),
    "klayout": (lambda: importlib.util.find_spec("klayout") is not None,
                "Python module klayout not importable in this interpreter (pip install klayout)"),
    "kit": (lambda: (kit_dir() / "libs.tech" / "ngspice").is_dir()
            and (kit_dir() / "libs.tech" / "klayout").is_dir(),
            "IHP SG13G2 kit not found at {kit} (set PDK_ROOT)"),
}
TOOLS = tuple(_CHECKS)


def missing(*names: str) -> str | None:
    """None when every named tool is there, else one line naming the first missing one."""
    for n in names:
        if n not in _CHECKS:
            raise KeyError(f"unknown tool {n!r}; known: {', '.join(_CHECKS)}")
        ok, msg = _CHECKS[n]
        if not ok():
            return msg.format(kit=kit_dir())
    return None
