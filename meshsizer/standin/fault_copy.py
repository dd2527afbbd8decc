"""The cell netlists of a planted fault: the project's tracked files copied, the patch applied, make run.

The copy lives in build/standin/faults/NAME, where NAME is the patch's stem. The built tables and
sizing files are copied with their times kept, so that make rebuilds only what the patch touches.
"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

# what make would otherwise rebuild from the start: the gm/ID tables and the installed stamp
KEPT = ("build/gmid", "build/model", "build/sizing", "build/netlist", "build/installed.stamp")
TARGETS = ("build/netlist/ota.spice", "build/netlist/ota2.spice", "build/netlist/int1.spice", "build/netlist/int2.spice",
           "build/netlist/comp.spice", "build/netlist/clkgen.spice", "build/netlist/dacsel.spice",
           "build/netlist/dsm2.spice")


class FaultCopyError(RuntimeError):
    pass


def tracked(root):
    result = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True)
    if result.returncode != 0:
        raise FaultCopyError(f"{root}: not a git checkout: {result.stderr.decode(errors='replace').strip()}")
    return [name for name in result.stdout.decode().split("\0") if name]


def build(root, patch, out):
    root, patch = Path(root).resolve(), Path(patch)
    if not (root / patch).is_file():
        raise FaultCopyError(f"{patch}: missing")
    copy = Path(out).resolve() / patch.stem
    if copy.exists():
        shutil.rmtree(copy)
    for name in tracked(root):
        source = root / name
        if source.is_file():
            target = copy / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    for name in KEPT:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, copy / name, copy_function=shutil.copy2)
        elif source.is_file():
            shutil.copy2(source, copy / name)
        else:
            raise FaultCopyError(f"{source}: missing, run make first")
    applied = subprocess.run(["patch", "-p1", "--quiet", "-i", str(root / patch)], cwd=copy,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise FaultCopyError(f"{patch} does not apply: {applied.stdout}{applied.stderr}")
    made = subprocess.run(["make", *TARGETS], cwd=copy, capture_output=True, text=True)
    if made.returncode != 0:
        raise FaultCopyError(f"make failed in {copy}: {made.stdout[-2000:]}{made.stderr[-2000:]}")
    return copy / "build" / "netlist"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.standin.fault_copy",
                                     description="cell netlists of a copy of the project with a planted fault")
    parser.add_argument("patch", help="tests/faults/NAME.patch")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/standin/faults")
    args = parser.parse_args(argv)
    try:
        print(build(args.root, args.patch, args.out))
    except (FaultCopyError, OSError) as error:
        print(f"fault_copy: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
