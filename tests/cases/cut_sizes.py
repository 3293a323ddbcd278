"""writes the shaper and bias cases of a kit from the sizes that make built: python tests/cases/cut_sizes.py KIT"""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main(kit):
    sizes = json.loads((ROOT / "build" / kit / "sizes.json").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    for block in ("shaper", "bias"):
        case = {"note": f"written by tests/cases/cut_sizes.py from build/{kit}/sizes.json at commit {commit}",
                block: sizes[block]}
        (ROOT / "tests" / "cases" / f"{block}_sizes_{kit}.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
