#!/usr/bin/env python3
"""Makes a comparison copy of the tree with MT shorted, for the datasheet's plot; not a product change.

Only the copy under build/mt_short is edited; the product's own files are read and left as they are.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from lambent_idac import ratio  # noqa: E402
from lambent_idac.measure import MeasureError  # noqa: E402

OUT = Path("build/mt_short")
EXTRACTED = Path("build/extracted/mirror_core.spice")
SHORTED = Path("build/extracted/mirror_core_mt_short.spice")
CONFIG = Path("signoff/idac.toml")
SHORT_OHMS = 1.0
CELL_LAYOUT = re.compile(r'(\[\[cell\]\]\s*\nname = "mirror_core"\s*\n)layout = "[^"\n]*"\n')


# netlist and configuration edits

def short_triode(text, names):
    """The netlist text with each named MT device replaced by a resistor between its drain and source."""
    wanted = {name.lower() for name in names}
    done = set()
    lines = text.splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        index += 1
        if not words or words[0].lower() not in wanted:
            out.append(line)
            continue
        # a device may go on in continuation lines
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            words += lines[index].lstrip()[1:].split()
            index += 1
        name = words[0].lower()
        if name in done:
            raise MeasureError(f"device {words[0]} is in the netlist twice")
        drain, source = words[1], words[3]
        out.append(f"R{words[0]}_short {drain} {source} {SHORT_OHMS:g}")
        done.add(name)
    missing = wanted - done
    if missing:
        raise MeasureError(f"no device {', '.join(sorted(missing))} in the netlist")
    return "\n".join(out) + "\n"


def point_at_netlist(text, netlist):
    """idac.toml's text with mirror_core's layout key replaced by a netlist key."""
    new, count = CELL_LAYOUT.subn(lambda match: f'{match[1]}netlist = "{netlist}"\n', text)
    if count != 1:
        raise MeasureError(f"expected one [[cell]] mirror_core with a layout key, found {count}")
    cells = [cell for cell in tomllib.loads(new).get("cell", []) if cell.get("name") == "mirror_core"]
    if len(cells) != 1 or cells[0].get("netlist") != str(netlist) or "layout" in cells[0]:
        raise MeasureError("the edited configuration does not point mirror_core at the netlist")
    header = "# comparison copy made by tools/mt_short.py: mirror_core is simulated with MT shorted\n"
    return header + new


# steps

def step(title, command, cwd, log):
    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    print(f"{title}: {seconds:.0f} s, log {log}")
    if result.returncode != 0:
        raise SystemExit(f"{title} failed (exit {result.returncode}), see {log}")


def source_text():
    """Which tree was copied: the commit, whether it had changes, and when."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "GIT_OPTIONAL_LOCKS": "0"})
        if result.returncode != 0:
            raise SystemExit(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = bool(git("status", "--porcelain"))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = "with uncommitted changes" if changed else "clean"
    return f"working tree at {when}, commit {commit} ({state})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", "-j", type=int, default=2, help="cores for signoff sim (default 2)")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    tree = OUT / "tree"
    logs = OUT.resolve()

    # copy
    subprocess.run(["rm", "-rf", str(tree)], check=True)
    tree.mkdir(parents=True)
    step("copy", ["rsync", "-a", "--exclude=/build/", "--exclude=/.git/", "--exclude=__pycache__/",
                  "--exclude=.pytest_cache/", f"{ROOT}/", f"{tree}/"], ROOT, logs / "copy.log")
    (OUT / "source.txt").write_text(source_text() + "\n")

    # build and extract in the copy
    step("netlists and layout", ["make", "netlist", "layout"], tree, logs / "build.log")
    step("extraction", ["signoff", "extract", "signoff/mirror_core.toml", "mirror_core"], tree,
         logs / "extract.log")

    # short MT
    extracted = tree / EXTRACTED
    if not extracted.is_file():
        raise SystemExit(f"signoff extract wrote no {extracted}")
    try:
        _, triode = ratio.mirror_devices(str(extracted))
        shorted = short_triode(extracted.read_text(), triode)
    except MeasureError as error:
        raise SystemExit(f"{extracted}: {error}")
    header = (f"* mirror_core extracted, each MT device ({', '.join(triode)}) replaced by {SHORT_OHMS:g} ohm\n"
              "* written by tools/mt_short.py for a comparison copy, not a product netlist\n")
    (tree / SHORTED).write_text(header + shorted)
    try:
        ratio.mirror_devices(str(tree / SHORTED))
    except MeasureError as error:
        if "no device of MT" not in str(error):
            raise SystemExit(f"{tree / SHORTED}: {error}")
    else:
        raise SystemExit(f"{tree / SHORTED} still holds an MT device")
    print(f"MT devices shorted: {', '.join(triode)}")

    config = tree / CONFIG
    try:
        config.write_text(point_at_netlist(config.read_text(), SHORTED))
    except MeasureError as error:
        raise SystemExit(f"{config}: {error}")
    step("validate", ["signoff", "validate", str(CONFIG)], tree, logs / "validate.log")

    # the ac bench at tt
    step("ac at tt", ["signoff", "sim", str(CONFIG), "ac", "--corner", "tt", "-j", str(args.jobs)], tree,
         logs / "ac.log")
    print(f"runs in {tree}/build/signoff/idac.sim.ac/spec/ac")
    return 0


if __name__ == "__main__":
    sys.exit(main())
