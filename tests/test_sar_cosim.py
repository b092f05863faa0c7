"""SAR library in ngspice's d_cosim against an ideal DAC."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "sar" / "sar_cosim.so"
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
FIGURES = ("code_final", "done_us", "half_on_us", "half_off_us")
ERRORS = re.compile(r"^\s*(Error|Fatal)\b|Cannot open|Message: .*failed|Timestep too small|Unable to open", re.I)
OUTPUTS = "[code5_d code4_d code3_d code2_d code1_d code0_d half_d done_d]"
INPUTS = "[clk_d en_d vcc_good_d vddd_good_d recal_d cmp_d]"


def run(folder, library=LIBRARY, target=21.5, replace=()):
    """Run the deck with one library, target and optional text swaps, and return its figures."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = DECK.read_text()
    for old, new in [("$ROOT/build/sar/sar_cosim.so", str(library)), (".param target=21.5", f".param target={target}"),
                     *replace]:
        assert old in text, f"{old!r} is not in {DECK}"
        text = text.replace(old, new)
    path = folder / "sar_cosim.sp"
    path.write_text(text)
    print(f"running {path.name} on {library.name}, target {target}")
    done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    (folder / "sar_cosim.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERRORS.search(line)]
    if done.returncode or errors:
        raise RuntimeError(f"ngspice failed: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RuntimeError(f"the deck printed no {', '.join(missing)}")
    print(", ".join(f"{name} {figures[name]:g}" for name in FIGURES))
    return figures


@pytest.fixture
def library():
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make sar"
    return LIBRARY


@pytest.mark.parametrize("target, code", [(21.5, 21), (42.5, 42), (0.5, 0), (63.5, 63)])
def test_search_ends_on_the_code_below_the_target(tmp_path, library, target, code):
    figures = run(tmp_path, library, target)
    assert figures["code_final"] == code
    assert figures["done_us"] == pytest.approx(1.812, abs=0.005)
    assert figures["half_on_us"] == pytest.approx(0.062, abs=0.005)
    assert figures["half_off_us"] == pytest.approx(figures["done_us"], abs=0.001)


def test_reversed_outputs_miss_the_target(tmp_path, library):
    reversed_outputs = "[" + " ".join(reversed(OUTPUTS[1:-1].split())) + "]"
    with pytest.raises(RuntimeError, match="measure +half_off"):
        run(tmp_path, library, 21.5, [(f"{INPUTS} {OUTPUTS} rtl", f"{INPUTS} {reversed_outputs} rtl")])


def test_swapped_clock_and_comparator_never_finish(tmp_path, library):
    swapped = INPUTS.replace("clk_d", "swap").replace("cmp_d", "clk_d").replace("swap", "cmp_d")
    with pytest.raises(RuntimeError, match="measure +done_at"):
        run(tmp_path, library, 21.5, [(f"{INPUTS} {OUTPUTS} rtl", f"{swapped} {OUTPUTS} rtl")])


@pytest.mark.parametrize("content", [None, "not a shared library\n"])
def test_missing_or_garbled_library_fails(tmp_path, content):
    path = tmp_path / "sar_cosim.so"
    if content is not None:
        path.write_text(content)
    with pytest.raises(RuntimeError, match="failed|Cannot open"):
        run(tmp_path, path)
