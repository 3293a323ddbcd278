import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

# what a range copy takes from the project
COPIED = ("kutsizer", "design", "signoff", "pyproject.toml", "Makefile", "tests/faults")
DESIGN_LINE = re.compile(r"^capacitance_pf\s*=.*$", re.MULTILINE)

START = ".. detector range table start"
END = ".. detector range table end"

# proof figures of the table, by check kind and row name
PROOF_ROWS = [("bandwidth", "csa -3 dB (MHz)", "csa -3 dB"), ("bandwidth", "shaper -3 dB (MHz)", "shaper -3 dB"),
              ("half_width", "snr of the half-width copy, 4 fC", "half-width SNR")]


class RangeError(ValueError):
    pass


# copies

def make_copy(root, kit, picofarad, folder):
    """a copy of the project with only the detector capacitance changed, on the project's own tables"""
    root, folder = Path(root), Path(folder)
    tables = root / "build" / kit / "tables"
    if not tables.is_dir():
        raise RangeError(f"{tables} is missing: run make {kit} first")
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        source = root / name
        if not source.exists():
            raise RangeError(f"{source} is missing, which the range copy takes")
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, folder / name)

    # the common [detector] line only; a kit's own override would win over it
    design = folder / "design" / "channel.toml"
    text = design.read_text()
    found = DESIGN_LINE.findall(text)
    if len(found) != 1:
        raise RangeError(f"{design} gives capacitance_pf {len(found)} times, the range copy changes exactly one")
    design.write_text(DESIGN_LINE.sub(f"capacitance_pf = {float(picofarad):g}", text))
    (folder / "build" / kit).mkdir(parents=True)
    (folder / "build" / kit / "tables").symlink_to(tables.resolve(), target_is_directory=True)
    return folder


# reading a copy

def need(record, path, where):
    """the value at a dotted path of nested records, or a RangeError naming the missing key"""
    value = record
    done = []
    for key in path.split("."):
        if isinstance(value, list):
            try:
                value = value[int(key)]
            except (ValueError, IndexError):
                raise RangeError(f"{where}: no item {'.'.join(done + [key])}") from None
        elif isinstance(value, dict) and key in value:
            value = value[key]
        else:
            raise RangeError(f"{where}: no key {'.'.join(done + [key])}")
        done.append(key)
    return value


def number(record, path, where):
    value = need(record, path, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise RangeError(f"{where}: {path} is {value!r}, not a number")
    return float(value)


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RangeError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise RangeError(f"{path} holds no record")
    return data


def sizing_message(log):
    """the message with which a failed size step stopped"""
    log = Path(log)
    if not log.is_file():
        raise RangeError(f"{log} is missing, so the size step never ran")
    lines = [line for line in log.read_text().splitlines() if line.startswith("kutsizer size: ")]
    if not lines:
        raise RangeError(f"{log} holds neither sizes nor the message of a failed size step")
    return lines[-1].removeprefix("kutsizer size: ")


def design_row(sizes, where):
    corners = need(sizes, "csa.noise.corners", where)
    if not isinstance(corners, list) or not corners:
        raise RangeError(f"{where}: csa.noise.corners holds no corner")
    snrs = [number(sizes, f"csa.noise.corners.{n}.snr_4fc", where) for n in range(len(corners))]
    worst = f"csa.noise.corners.{snrs.index(min(snrs))}"
    return {
        "current_ma": number(sizes, "csa.figures.input_current_ma", where),
        "gm_id": number(sizes, "csa.figures.gm_id_in", where),
        "cf_ff": number(sizes, "csa.figures.cf_ff", where),
        "tau_ns": number(sizes, "csa.noise.tau_s_ns", where),
        "snr": min(snrs), "corner": need(sizes, f"{worst}.corner", where),
        "input_share": number(sizes, f"{worst}.shares.MIN", where),
        "shaper_share": number(sizes, f"{worst}.shares.shaper", where),
        "set_by": need(sizes, "csa.noise.set_by.text", where),
    }


def proof_row(proof, where):
    checks = need(proof, "checks", where)
    if not isinstance(checks, list):
        raise RangeError(f"{where}: checks is no list")
    kinds = {need(proof, f"checks.{n}.kind", where): f"checks.{n}" for n in range(len(checks))}

    def check(kind):
        if kind not in kinds:
            raise RangeError(f"{where}: no {kind} check")
        return kinds[kind]

    found = {"gm": (need(proof, f"{check('gm')}.worst", where), number(proof, f"{check('gm')}.error", where)),
             "noise": number(proof, f"{check('noise')}.error", where), "verdict": need(proof, "verdict", where)}
    for kind, name, label in PROOF_ROWS:
        rows = need(proof, f"{check(kind)}.rows", where)
        if not isinstance(rows, list):
            raise RangeError(f"{where}: {check(kind)}.rows is no list")
        named = [n for n, row in enumerate(rows) if isinstance(row, dict) and row.get("name") == name]
        if len(named) != 1:
            raise RangeError(f"{where}: the {kind} check holds {len(named)} rows named {name!r}, expected one")
        found[label] = number(proof, f"{check(kind)}.rows.{named[0]}.error", where)
    return found


def read_copy(folder, kit, picofarad):
    """the figures of one range copy, or its sizing message where the size step failed"""
    folder = Path(folder)
    sizes_file = folder / "build" / kit / "sizes.json"
    row = {"kit": kit, "pf": float(picofarad)}
    if not sizes_file.is_file():
        return row | {"failed": sizing_message(folder / "size.log")}
    sizes = read_json(sizes_file)
    made = number(sizes, "design.detector.capacitance_pf", str(sizes_file))
    if made != float(picofarad):
        raise RangeError(f"{sizes_file} was sized at {made:g} pF, not {float(picofarad):g} pF")
    row |= design_row(sizes, str(sizes_file))
    proof_file = folder / "build" / kit / "proof" / "proof.json"
    return row | proof_row(read_json(proof_file), str(proof_file))


# the table

KIT_NAMES = {"sky130": "SKY130", "sg13g2": "SG13G2"}
HEADER = ["Kit", "Cdet (pF)", "Input current (mA)", "gm/ID", "CF (fF)", "tau_s (ns)", "Worst SNR",
          "MIN share", "Shaper share", "Worst gm error", "Noise error", "CSA -3 dB error", "Shaper -3 dB error",
          "Half-width SNR error", "Proof", "Current set by"]


def cells(row):
    kit = KIT_NAMES.get(row["kit"], row["kit"])
    if "failed" in row:
        return [kit, f"{row['pf']:g}", "fails"] + ["n/a"] * (len(HEADER) - 4) + [row["failed"]]
    device, error = row["gm"]
    return [kit, f"{row['pf']:g}", f"{row['current_ma']:.3f}", f"{row['gm_id']:.1f}", f"{row['cf_ff']:.0f}",
            f"{row['tau_ns']:.2f}", f"{row['snr']:.2f} ({row['corner']})", f"{100 * row['input_share']:.0f} %",
            f"{100 * row['shaper_share']:.0f} %", f"{100 * error:+.1f} % (``{device}``)",
            f"{100 * row['noise']:+.1f} %", f"{100 * row['csa -3 dB']:+.1f} %",
            f"{100 * row['shaper -3 dB']:+.1f} %", f"{100 * row['half-width SNR']:+.1f} %", row["verdict"],
            row["set_by"]]


def table(rows, command, commit):
    lines = [START, "", f"Generated by ``{command}`` at commit {commit}.", "",
             ".. list-table:: Sizing and proof by detector capacitance", "   :header-rows: 1", ""]
    for values in [HEADER] + [cells(row) for row in rows]:
        lines.append(f"   * - {values[0]}")
        lines += [f"     - {value}" for value in values[1:]]
    return "\n".join(lines + ["", END])


def replace_table(doc, text):
    doc = Path(doc)
    if not doc.is_file():
        raise RangeError(f"{doc} is missing")
    old = doc.read_text()
    if old.count(START) != 1 or old.count(END) != 1 or old.index(START) > old.index(END):
        raise RangeError(f"{doc} must hold one '{START}' line before one '{END}' line")
    before, rest = old.split(START)
    after = rest.split(END)[1]
    doc.write_text(before + text + after)


def commit_of(root):
    """the short commit of the project, marked where the package or design differ from it"""
    def git(*args):
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
        if result.returncode not in (0, 1):
            raise RangeError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        raise RangeError(f"no commit of {root}: {head.stderr.strip()}")
    changed = git("diff", "--quiet", "HEAD", "--", *COPIED).returncode
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def judged(row):
    """a line on one copy for make check, which fails where the copy did not size or its proof failed"""
    where = f"{row['kit']} at {row['pf']:g} pF"
    if "failed" in row:
        raise RangeError(f"{where}: the size step failed: {row['failed']}")
    if row["verdict"] not in ("PASS", "OPEN"):
        raise RangeError(f"{where}: PROOF {row['verdict']}")
    return (f"range: {where}: {row['current_ma']:.3f} mA, worst snr {row['snr']:.2f} ({row['corner']}), csa -3 dB "
            f"{100 * row['csa -3 dB']:+.1f} %, PROOF {row['verdict']}")


def copies(items):
    rows = []
    for item in items:
        parts = item.split(":", 2)
        if len(parts) != 3:
            raise RangeError(f"{item} is not KIT:PF:FOLDER")
        try:
            picofarad = float(parts[1])
        except ValueError:
            raise RangeError(f"{item} gives no capacitance in pF") from None
        rows.append(read_copy(parts[2], parts[0], picofarad))
    return rows


def main(argv=None):
    top = argparse.ArgumentParser(prog="python -m kutsizer.detector_range")
    steps = top.add_subparsers(dest="step", required=True)
    copy = steps.add_parser("copy", help="a project copy at another detector capacitance")
    copy.add_argument("--kit", required=True)
    copy.add_argument("--pf", required=True, type=float)
    copy.add_argument("folder")
    write = steps.add_parser("table", help="the range table of the copies into a document")
    write.add_argument("--doc", required=True)
    write.add_argument("--command", required=True, help="the command named in the document")
    write.add_argument("copies", nargs="+", help="KIT:PF:FOLDER of every copy")
    check = steps.add_parser("check", help="fails where a copy did not size or its proof failed")
    check.add_argument("copies", nargs="+", help="KIT:PF:FOLDER of every copy")
    args = top.parse_args(argv)
    root = Path.cwd()
    try:
        if args.step == "copy":
            make_copy(root, args.kit, args.pf, args.folder)
        elif args.step == "table":
            rows = copies(args.copies)
            replace_table(args.doc, table(rows, args.command, commit_of(root)))
            print(f"range: wrote {len(rows)} rows to {args.doc}")
        else:
            for row in copies(args.copies):
                print(judged(row))
        return 0
    except (RangeError, OSError) as error:
        print(f"kutsizer range: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
