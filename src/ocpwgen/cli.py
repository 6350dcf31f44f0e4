"""Command line: ocpwgen spec VARIANT (later: build, sim, trim, signoff)."""
from __future__ import annotations

import argparse
import sys

from .analysis import DesignError
from .spec import SpecError, load_variant, to_toml


def _spec(args) -> int:
    sys.stdout.write(to_toml(load_variant(args.variant)))
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="ocpwgen", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("spec", help="print the variant as TOML")
    s.add_argument("variant", help="humidity, mems, touch or a .toml file")
    s.set_defaults(func=_spec)
    args = p.parse_args(argv)
    try:
        return args.func(args)
    except (SpecError, DesignError) as e:
        print(f"ocpwgen: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
