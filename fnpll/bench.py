# Bench environment from signoff

import os
import sys
from pathlib import Path

VARIABLES = {
    "header": ("SIGNOFF_HEADER", str),
    "netlist": ("SIGNOFF_NETLIST", str),
    "dir": ("SIGNOFF_DIR", Path),
    "corner": ("SIGNOFF_CORNER", str),
    "vdd": ("SIGNOFF_VDD", float),
    "temp": ("SIGNOFF_TEMP", float),
}


def environment(bench):
    # Read the corner that signoff gives a command bench
    values = {}
    for key, (name, kind) in VARIABLES.items():
        if name not in os.environ:
            sys.exit(f"{bench}: {name} is not set; run this bench through signoff")
        try:
            values[key] = kind(os.environ[name])
        except ValueError:
            sys.exit(f"{bench}: {name} = {os.environ[name]!r} is not a {kind.__name__}")
    return values


def bench_deck(env, path):
    # Put a bench deck on this corner's header and netlist in place of its own includes
    lines = Path(path).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}"] + body) + "\n"
