"""Every outside tool siloop calls: how to find it, where it comes from, and the Debian package
that provides it (where Debian has one).

`python -m siloop.tools` checks them all and prints one line per missing tool (exit 1);
`--install` first installs, with apt-get, the missing ones Debian provides (`.ci/run` does
this). Tests call `require(name)`: a missing tool is a failure that names it and where it
comes from, never a skip.
"""

from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Tool:
    name: str
    source: str                 # where it comes from, for the message
    debian: str | None = None   # the Debian package, when Debian provides it


TOOLS = {t.name: t for t in (
    Tool("ngspice", "ngspice (the kit's PSP models need its OSDI support)", "ngspice"),
    Tool("magic", "Magic VLSI (opencircuitdesign.com; Debian 13 has no package)"),
    Tool("netgen", "Netgen LVS (opencircuitdesign.com)", "netgen-lvs"),
    Tool("klayout", "KLayout (klayout.de)", "klayout"),
    Tool("pyklayout", "the klayout module in $PYTHON_EXE (pip install klayout), for the kit's run_drc.py/run_lvs.py"),
    Tool("openroad", "OpenROAD (github.com/The-OpenROAD-Project/OpenROAD)"),
    Tool("sta", "OpenSTA (github.com/parallaxsw/OpenSTA, built with OpenROAD; Debian's is a 2019 snapshot)",
         "opensta"),
    Tool("yosys", "Yosys (github.com/YosysHQ/yosys)", "yosys"),
    Tool("iverilog", "Icarus Verilog", "iverilog"),
    Tool("vvp", "Icarus Verilog (its runtime)", "iverilog"),
    Tool("orfs", "OpenROAD-flow-scripts: $FLOW_HOME must name its flow/ folder"),
    Tool("kit", "the IHP SG13G2 open PDK: $PDK_ROOT must hold ihp-sg13g2"),
)}


def missing(name: str, env: dict[str, str] | None = None) -> str | None:
    """None when `name` is usable in `env` (default os.environ), else a one-line reason."""
    env = dict(os.environ if env is None else env)
    t = TOOLS[name]
    if name == "pyklayout":
        exe = env.get("PYTHON_EXE")
        if not exe:
            return f"PYTHON_EXE is not set: it must name a Python with {t.source}"
        r = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, env=env)
        return None if r.returncode == 0 else f"{exe} cannot import klayout.db: install {t.source}"
    if name == "orfs":
        home = env.get("FLOW_HOME")
        ok = home and (Path(home) / "Makefile").is_file() and (Path(home) / "platforms").is_dir()
        return None if ok else f"FLOW_HOME={home or '(unset)'} is not a flow folder of {t.source}"
    if name == "kit":
        root = env.get("PDK_ROOT")
        ok = root and (Path(root) / "ihp-sg13g2" / "libs.tech").is_dir()
        return None if ok else f"PDK_ROOT={root or '(unset)'} holds no ihp-sg13g2: install {t.source}"
    if shutil.which(name, path=env.get("PATH")) is None:
        how = f"apt-get install {t.debian}" if t.debian else "not packaged by Debian"
        return f"{name} not found on PATH: it comes from {t.source} ({how})"
    return None


def require(name: str) -> None:
    """Fail (AssertionError, so pytest reports a failure) when `name` is missing."""
    why = missing(name)
    assert why is None, why


def check(env: dict[str, str] | None = None) -> list[str]:
    """One line per missing tool."""
    return [why for n in TOOLS if (why := missing(n, env))]


def install_missing() -> None:
    """apt-get install the Debian packages of the missing tools that Debian provides."""
    pkgs = sorted({TOOLS[n].debian for n in TOOLS if TOOLS[n].debian and missing(n)})
    if not pkgs:
        return
    sudo = [] if os.geteuid() == 0 else ["sudo"]
    print(f"siloop tools: installing {' '.join(pkgs)} with apt-get", file=sys.stderr)
    env = dict(os.environ, DEBIAN_FRONTEND="noninteractive")
    subprocess.run(sudo + ["apt-get", "update", "-q"], check=True, env=env)
    subprocess.run(sudo + ["apt-get", "install", "-y", "-q"] + pkgs, check=True, env=env)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m siloop.tools", description=__doc__.splitlines()[0])
    p.add_argument("--install", action="store_true", help="apt-get install what Debian provides first")
    args = p.parse_args(argv)
    if args.install:
        install_missing()
    lines = check()
    for line in lines:
        print(f"siloop tools: {line}", file=sys.stderr)
    if not lines:
        print(f"siloop tools: all {len(TOOLS)} present", file=sys.stderr)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
