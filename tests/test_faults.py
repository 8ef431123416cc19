"""The planted faults of signoff/vupe.toml still apply to the sources they patch (a patch whose context the
sources have left behind plants nothing). Each patch is applied with `patch --dry-run -p1` to a copy of the
files it names. Whole file: well under a second.
"""

import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "vupe.toml").read_text()).get("fault", [])


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_each_fault_applies_to_a_copy_of_the_sources(tmp_path, fault):
    patch = ROOT / fault["patch"]
    files = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert files, f"{patch}: no file patched"
    for f in files:
        (tmp_path / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, tmp_path / f)
    r = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "FAILED" not in r.stdout and "fuzz" not in r.stdout, r.stdout + r.stderr


def test_the_tx_fault_ties_the_code_pins_of_todays_vupe_tx(tmp_path):
    # the patched vupe_tx keeps its ports (vbn vbp after pw3) and gives its generator vss on pw0..pw3 only
    f = tmp_path / "spice" / "vupe_tx.spice"
    f.parent.mkdir()
    shutil.copy(ROOT / "spice" / "vupe_tx.spice", f)
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / "tx_pw_pins_tied_low.patch")],
                   cwd=tmp_path, check=True)
    text = f.read_text()
    assert ".subckt vupe_tx d0 d1 ck ckb pw0 pw1 pw2 pw3 vbn vbp pad vdd vss" in text
    assert "\nxpw q qb ck ckb vss vss vss vss vbn vbp out vdd vss vupe_pwgen\n" in text
