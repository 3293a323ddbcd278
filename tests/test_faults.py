import shutil
import subprocess

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def test_fault_patches_say_what_they_are_and_apply(tmp_path):
    patches = sorted(FAULTS.glob("*.patch"))
    assert [path.name for path in patches] == ["half_input_width.patch"]
    for path in patches:
        assert path.read_text().startswith("deliberate test bug")
        shutil.copytree(ROOT / "kutsizer", tmp_path / path.stem / "kutsizer")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path / path.stem), "-i", str(path)],
                                capture_output=True, text=True)
        assert result.returncode == 0 and "FAILED" not in result.stdout, result.stdout + result.stderr

        # a hunk that lands at an offset or with fuzz no longer names the lines it was written for
        assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
