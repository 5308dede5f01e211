"""Own extraction of the drawn column"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "drawn")
JUNCTION = ("ad", "pd", "as", "ps")
PARAMETER = re.compile(r"\b(ad|pd|as|ps)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")

# A terminal counts as false when it holds at least this many times the other one's area.
# Magic's whole-net Metal1 is 9 to 120 times a drawn strip here, and two drawn strips of one
# finger differ by less than a factor of two (an end strip against a shared middle strip).
FALSE_RATIO = 3.0


class ExtractionError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ExtractionError(f"unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def text_of(number):
    return f"{number:.6g}"


def tied_device(line):
    """Fields of a kit MOS line whose drain and source are one net, or None."""
    fields = line.split()
    if not fields or fields[0][:1] not in "Xx":
        return None
    if len(fields) < 6 or not MOS.match(fields[5]):
        if "sg13_" in line and ("_nmos" in line or "_pmos" in line):
            raise ExtractionError(f"unparsed device line: {line}")
        return None
    if fields[1] != fields[3]:
        return None
    found = {}
    for name, number in PARAMETER.findall(line):
        if name in found:
            raise ExtractionError(f"{fields[0]}: {name} given twice: {line}")
        found[name] = value(number)
    missing = [name for name in JUNCTION if name not in found]
    if missing:
        raise ExtractionError(f"{fields[0]}: no {', '.join(missing)}: {line}")
    size = dict(re.findall(r"\b([wl])=(\S+)", line))
    group = (fields[1], fields[2], fields[4], fields[5], size.get("w"), size.get("l"))
    return fields[0], group, found


def is_false(area, other):
    return other > 0 and area >= FALSE_RATIO * other


def drawn_junctions(text):
    """Give each tied device the junctions of its drawn diffusion.

    Magic writes a finger of such a device with a terminal that holds the net's whole Metal1,
    or with a terminal of no area. The n fingers of one device (same net, gate, bulk, model,
    w and l) have n + 1 drawn strips. Each strip that the extraction lacks is an end strip,
    which the kit's cells draw alike at both ends, so a false terminal and each terminal of no
    area beyond the shared strips take the area and perimeter of the device's narrowest drawn
    strip. The other terminals of no area are middle strips that another finger carries.
    Returns the new text and one record per tied device with its junctions before and after.
    """
    lines = text.splitlines()
    devices = []
    for index, line in enumerate(lines):
        found = tied_device(line)
        if found:
            devices.append((index,) + found)

    # Count the drawn, false and empty terminals of each device
    strips, fingers, false, empty = {}, {}, {}, {}
    for _, name, group, junction in devices:
        if junction["ad"] == 0 and junction["as"] == 0:
            raise ExtractionError(f"{name}: both terminals have no area")
        fingers[group] = fingers.get(group, 0) + 1
        strips.setdefault(group, [])
        for area, other, perimeter in ((junction["ad"], junction["as"], junction["pd"]),
                                       (junction["as"], junction["ad"], junction["ps"])):
            if area == 0:
                empty[group] = empty.get(group, 0) + 1
            elif is_false(area, other):
                false[group] = false.get(group, 0) + 1
            else:
                strips[group].append((area, perimeter))
    missing = {}
    for group, count in fingers.items():
        missing[group] = count + 1 - len(strips[group]) - false.get(group, 0)
        if not strips[group] or not 0 <= missing[group] <= empty.get(group, 0):
            raise ExtractionError(f"{group[0]}: {len(strips[group])} drawn strips on "
                                  f"{count} fingers of one device cannot be read")

    records = []
    for index, name, group, junction in devices:
        drain, source = junction["ad"], junction["as"]
        after = dict(junction)
        area, perimeter = min(strips[group])

        # Give a false terminal, and an end strip that the extraction lacks, an end strip
        for terminal, other in (("as", drain), ("ad", source)):
            lacking = after[terminal] == 0 and missing[group] > 0
            if is_false(after[terminal], other) or lacking:
                after[terminal] = area
                after["p" + terminal[1]] = perimeter
                missing[group] -= lacking

        # Move a shared strip off a source of no area, since the kit's model recomputes both
        # junctions of a finger whose as is 0; drain and source are one net, so it is the
        # same junction
        if after["as"] == 0:
            after["as"], after["ps"], after["ad"], after["pd"] = \
                after["ad"], after["pd"], 0.0, 0.0

        if after != junction:
            lines[index] = PARAMETER.sub(
                lambda match: match.group(0) if after[match.group(1)] == junction[match.group(1)]
                else f"{match.group(1)}={text_of(after[match.group(1)])}", lines[index])
        records.append((name, group[0], junction, after))
    return "\n".join(lines) + "\n", records


def describe(junction):
    return (f"ad {junction['ad'] * 1e12:.4g} um2 pd {junction['pd'] * 1e6:.4g} um, "
            f"as {junction['as'] * 1e12:.4g} um2 ps {junction['ps'] * 1e6:.4g} um")


def extraction_config(config, cell, folder):
    """Write a configuration of the cell alone without its extracted key, for the extraction."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        settings = tomllib.load(handle)
    cells = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1 or not cells[0].get("layout") or not cells[0].get("schematic"):
        raise ExtractionError(f"{config} has no cell {cell} with a layout and a schematic")
    lines = [f'kind = "{settings["kind"]}"', f'kit = "{settings["kit"]}"', "", "[[cell]]"]
    lines += [f'{key} = "{cells[0][key]}"' for key in ("name", "layout", "schematic")]
    path = os.path.join(folder, f"extract_{cell}.toml")
    with open(os.path.join(ROOT, path), "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def extract(config, cell, folder):
    """Run the sign-off command's extraction of one cell; None when the layout does not match."""
    magic = os.path.join(folder, "magic")
    log = os.path.join(folder, "log")
    for path in (magic, log):
        shutil.rmtree(os.path.join(ROOT, path), ignore_errors=True)
    command = ["signoff", "extract", extraction_config(config, cell, folder), cell,
               "--out", log, "--to", magic]
    print(f"own_extraction: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    netlist = os.path.join(ROOT, magic, f"{cell}.spice")
    if result.returncode != 0:
        if "does not match" in output:
            print(output.strip(), flush=True)
            return None
        raise ExtractionError(f"signoff extract failed (exit {result.returncode}): {output.strip()}")
    if not os.path.isfile(netlist):
        raise ExtractionError(f"signoff extract wrote no {netlist}")
    with open(netlist, encoding="utf-8") as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--config", help="analog configuration of the cell (signoff/CELL.toml)")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args()
    config = args.config or os.path.join("signoff", f"{args.cell}.toml")
    target = os.path.join(ROOT, args.out, f"{args.cell}.spice")

    # Drop the last netlist first, so that no bench simulates a stale one
    os.makedirs(os.path.dirname(target), exist_ok=True)
    if os.path.exists(target):
        os.remove(target)
    text = extract(config, args.cell, args.out)
    if text is None:
        print(f"own_extraction: {args.cell}: no netlist written, because the layout does not "
              "match its schematic (the LVS check of its configuration fails on it)", flush=True)
        return 0

    # Set the drawn junctions
    edited, records = drawn_junctions(text)
    if not records:
        raise ExtractionError(f"{args.cell}: no device with drain and source on one net")
    for name, net, before, after in records:
        state = "set" if after != before else "kept"
        print(f"own_extraction: {args.cell} {name} on {net}: {describe(before)}", flush=True)
        print(f"own_extraction: {args.cell} {name} on {net}: {state} {describe(after)}", flush=True)

    # Write the netlist
    with open(target, "w", encoding="utf-8") as handle:
        handle.write(edited)
    changed = sum(after != before for _, _, before, after in records)
    print(f"own_extraction: {args.cell}: {changed} of {len(records)} tied devices set, "
          f"wrote {os.path.relpath(target, ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ExtractionError as error:
        print(f"own_extraction: {error}", file=sys.stderr)
        sys.exit(1)
