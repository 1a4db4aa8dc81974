import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import tables as gen
from test_tables import bump_gain, surface_rows

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
FAULTS = Path(__file__).parent / "faults"
EDGE_BANDS = (0, 1, 2, 3, 35, 36, 37)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def requests_for(tables, seed=7):
    """(request, band, repeat_busy) covering both ends, both thresholds from either side and the bands."""
    low = (tables.row0[0] - 1) * 8
    high = (tables.top(1) + 1) * 8
    edge = [(r, EDGE_BANDS[k % len(EDGE_BANDS)]) for k, r in enumerate(range(low, high + 1))]

    # sweep up, down and up again through the overlap
    sequence = edge + edge[::-1] + edge

    # every band code at a gain in each table
    for band in range(1 << gen.BAND_BITS):
        sequence += [(tables.row0[0] * 8 + 5, band), (tables.top(1) * 8 - 3, band)]

    # port extremes and random requests
    limit = 1 << (tables.req_bits - 1)
    sequence += [(-limit, 36), (limit - 1, 37), (-limit, 0), (limit - 1, 63)]
    pick = random.Random(seed)
    sequence += [(pick.randrange(-limit, limit), pick.randrange(64)) for _ in range(300)]
    return [(request, band, int(k % 5 == 0)) for k, (request, band) in enumerate(sequence)]


def write_vectors(path, tables, requests):
    """Expected (ctl_code, hi) for each request, from the Python mirror."""
    results = gen.run_requests(tables, [(request, band) for request, band, _ in requests])
    lines = [f"{r} {b} {code} {hi} {again}" for (r, b, again), (code, hi) in zip(requests, results)]
    path.write_text("\n".join(lines) + "\n")
    return results


def simulate(source, vectors, work):
    """Icarus run of logic/tb_vectors.sv on the controller in source; (checked, failures)."""
    build = work / "tb_vectors.vvp"
    compile_run = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", str(source.parent), "-s", "tb_vectors",
         "-o", str(build), str(source), str(LOGIC / "tb_vectors.sv")],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run([tool("vvp"), "-n", str(build), f"+vectors={vectors}"],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    print(run.stdout[-2000:])
    figures = dict(re.findall(r"^(checked|failures) = (\d+)$", run.stdout, re.M))
    assert set(figures) == {"checked", "failures"}, run.stdout
    return int(figures["checked"]), int(figures["failures"])


@pytest.fixture
def small_design(tmp_path):
    """The controller with tables from a small surface, in a folder of its own."""
    tables = gen.build_tables(surface_rows(bump_gain), report=lambda line: None)
    design = tmp_path / "logic"
    design.mkdir()
    shutil.copy(LOGIC / "gainctl.sv", design)
    (design / "gainctl_table.svh").write_text(gen.render(tables, "surface_small.csv", "0" * 64))
    return tables, design / "gainctl.sv"


def test_rtl_matches_mirror(small_design, tmp_path):
    tables, source = small_design
    requests = requests_for(tables)
    results = write_vectors(tmp_path / "vectors.txt", tables, requests)

    # both modes, both thresholds crossed each way, and the clamps are exercised
    assert {hi for _, hi in results} == {0, 1}
    assert any(request < tables.row0[0] * 8 for request, _, _ in requests)
    assert any(request > tables.top(1) * 8 for request, _, _ in requests)
    assert sum(1 for a, b in zip(results, results[1:]) if a[1] != b[1]) >= 6
    assert simulate(source, tmp_path / "vectors.txt", tmp_path) == (len(requests), 0)


def test_committed_tables_match_mirror(tmp_path):
    tables = gen.read_header(LOGIC / "gainctl_table.svh")
    requests = requests_for(tables, seed=11)
    write_vectors(tmp_path / "vectors.txt", tables, requests)
    assert simulate(LOGIC / "gainctl.sv", tmp_path / "vectors.txt", tmp_path) == (len(requests), 0)


def test_weight_swap_is_caught(small_design, tmp_path):
    tables, source = small_design
    patch = subprocess.run([tool("patch"), "-p1", "-i", str(FAULTS / "gainctl_weights_swap.patch")],
                           cwd=source.parents[1], capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    requests = requests_for(tables)
    write_vectors(tmp_path / "vectors.txt", tables, requests)
    checked, failures = simulate(source, tmp_path / "vectors.txt", tmp_path)
    assert checked == len(requests) and failures > 0


def test_yosys_reads_the_controller(tmp_path):
    script = (f"read_slang -I {LOGIC} {LOGIC / 'gainctl.sv'}; hierarchy -check -top gainctl; proc; "
              f"check -assert")
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
