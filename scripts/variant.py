"""Project copy with one cell's schematic changed"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["build/netlist", "build/logic", "build/layout"]
MOS = re.compile(r"sky130_fd_pr/[np]fet_01v8(_lvt)?\.sym")


def set_attribute(line, key, value):
    pattern = re.compile(rf"(?<=[{{ ]){key}=[^ }}]+")
    if not pattern.search(line):
        raise SystemExit(f"no {key}= in: {line.strip()}")
    return pattern.sub(f"{key}={value}", line, count=1)


def instance(line):
    found = re.search(r"\{name=(\S+)", line)
    return found.group(1) if found and line.startswith("C ") else None


def edit(text, definition):
    changes = definition.get("set", {})
    remove = set(definition.get("remove", []))
    scale = definition.get("scale_mos_width")
    seen = set()
    lines = []
    for line in text.splitlines():
        name = instance(line)
        if name in remove:
            seen.add(name)
            continue
        if name in changes:
            seen.add(name)
            for key, value in changes[name].items():
                line = set_attribute(line, key, value)
        elif scale and name and MOS.search(line):
            width = float(re.search(r" W=([0-9.]+)", line).group(1))
            line = set_attribute(line, "W", f"{width * scale:.4g}")
        lines.append(line)
    missing = (set(changes) | remove) - seen
    if missing:
        raise SystemExit(f"not in the schematic: {', '.join(sorted(missing))}")
    lines.extend(definition.get("add", []))
    return "\n".join(lines) + "\n"


def source_text(path, revision):
    if revision is None:
        return (ROOT / path).read_text()
    return subprocess.run(["git", "-C", str(ROOT), "show", f"{revision}:{path}"],
                          check=True, capture_output=True, text=True).stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("definition", type=Path)
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    definition = tomllib.loads(args.definition.read_text())

    # Copy the tracked tree and the built netlists and layout
    print(f"variant: {args.definition} into {args.folder}", flush=True)
    if args.folder.exists():
        shutil.rmtree(args.folder)
    tracked = subprocess.run(["git", "-C", str(ROOT), "ls-files"], check=True,
                             capture_output=True, text=True).stdout.split()
    for path in tracked:
        target = args.folder / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    for path in BUILT:
        shutil.copytree(ROOT / path, args.folder / path)

    # Rewrite the cell's schematic and netlist it again
    lines = [f"variant: {line}" for line in definition["about"].strip().splitlines()]
    cell = definition.get("cell")
    if cell:
        schematic = f"xschem/{cell}.sch"
        text = edit(source_text(schematic, definition.get("revision")), definition)
        (args.folder / schematic).write_text(text)
        (args.folder / f"build/netlist/{cell}.spice").unlink()
        subprocess.run(["make", "-C", str(args.folder), f"build/netlist/{cell}.spice"], check=True)
        lines.append(f"variant: {cell} from {definition.get('revision', 'the working tree')}")

    # Replace text in other files of the copy
    for change in definition.get("replace", []):
        path = args.folder / change["file"]
        text = path.read_text()
        if text.count(change["old"]) != 1:
            raise SystemExit(f"{change['file']}: the text to replace is not there exactly once")
        path.write_text(text.replace(change["old"], change["new"]))
        lines.append(f"variant: {change['file']} changed: {change['about']}")

    # Keep what was changed beside the copy for the record
    for name, values in definition.get("set", {}).items():
        settings = " ".join(f"{key}={value}" for key, value in values.items())
        lines.append(f"variant: {name} set to {settings}")
    if definition.get("scale_mos_width"):
        lines.append(f"variant: every MOS width not set above times {definition['scale_mos_width']}")
    if definition.get("remove"):
        lines.append(f"variant: removed {', '.join(definition['remove'])}")
    for line in definition.get("add", []):
        lines.append(f"variant: added {instance(line)}: {line}")
    (args.folder / "VARIANT.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
