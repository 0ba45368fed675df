import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "noise_split.py"


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options, str(CASES / folder)],
                          capture_output=True, text=True, check=False)


def table(stdout):
    rows = {}
    for line in stdout.splitlines()[1:]:
        block, enc, share = line.split()
        rows[block] = (float(enc), float(share))
    return rows


# partials of 2.4e-4 and 1.8e-4 V make 3e-4 V, which adds to 4e-4 V as 5e-4 V, so an ENC of
# 1000 e splits as 600 and 800; the device totals (9e-4, 1e-6) are wrong on purpose and must be ignored
@pytest.mark.parametrize("folder, csa, lp1", [
    ("noise_known", (600, 36.0), (800, 64.0)),
    ("noise_reversed", (800, 64.0), (600, 36.0)),
])
def test_known_split(folder, csa, lp1):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert rows["xcsa"] == csa
    assert rows["xlp1"] == lp1
    assert rows["total"] == (1000, 100.0)
    assert list(rows)[0] == ("xlp1" if lp1[1] > csa[1] else "xcsa")


@pytest.mark.parametrize("folder, words", [
    ("noise_garbled", "cannot parse"),
    ("noise_no_total", "no onoise_total"),
    ("noise_mismatch", "against onoise_total"),
    ("noise_no_enc", "expected one enc_e"),
    ("noise_missing", "No such file"),
])
def test_bad_input_fails(folder, words):
    result = run(folder)
    assert result.returncode == 2
    assert words in result.stderr
    assert result.stdout == ""


# the same partials, one on an na1 load cell and one on an n2 input cell: by node they split as
# 600 and 800 e, by block both stand under xlp1
@pytest.mark.parametrize("folder, na1, n2", [
    ("noise_nodes_known", (600, 36.0), (800, 64.0)),
    ("noise_nodes_reversed", (800, 64.0), (600, 36.0)),
])
def test_known_node_split(folder, na1, n2):
    result = run(folder, "--nodes")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].split()[0] == "node"
    rows = table(result.stdout)
    assert rows["na1"] == na1
    assert rows["n2"] == n2
    assert rows["total"] == (1000, 100.0)
    assert list(rows)[0] == ("n2" if n2[1] > na1[1] else "na1")
    blocks = table(run(folder).stdout)
    assert blocks["xlp1"] == (1000, 100.0)


def test_unmapped_instance_fails():
    result = run("noise_nodes_unmapped", "--nodes")
    assert result.returncode == 2
    assert "no single node for xlp1.xzz2b" in result.stderr
    assert result.stdout == ""


# every device instance of the shaper's block files has exactly one node
def test_every_shaper_instance_has_a_node():
    sys.path.insert(0, str(ROOT / "benches"))
    import noise_split
    files = {"xdiff": "diff", "xlp1": "lp1", "xlp2": "lp2"}
    for block, name in files.items():
        instances = [line.split()[0] for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
                     if line[:1].lower() == "x"]
        assert instances, name
        for instance in instances:
            assert noise_split.node_of(f"n.xdut.{block}.{instance}.xm1.dev") in \
                ("d", "na1", "n2", "na2", "n4")
