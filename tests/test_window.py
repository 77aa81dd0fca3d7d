import re
import shutil
import subprocess
from pathlib import Path

import pytest

INCLUDE = Path(__file__).resolve().parents[1] / "benches" / "window.inc"

STOP = 6e-6
STEP = 10e-9
TIMEOUT = 30

# distinct levels, so a mixed-up vector or a difference across vectors shows
DEFAULTS = {
    "cm_x1": "dc 0.60",
    "cm_z1": "dc 0.61",
    "cm_o1": "dc 0.62",
    "cm_x2": "dc 0.63",
    "cm_z2": "dc 0.64",
    "cm_o2": "dc 0.65",
    "idd1": "dc 1e-3",
    "idd2": "dc 2e-3",
    "h1": 1e-3,
    "h2": 2e-3,
}
COMMON_MODES = ["cm_x1", "cm_z1", "cm_o1", "cm_x2", "cm_z2", "cm_o2"]

# inf - inf where the garble node is high, and exactly 0 elsewhere
NAN_TERM = " + (exp(v(garble)) - exp(v(garble)))"


def sine(amplitude, level=0.6):
    return f"dc {level} sin({level} {amplitude} 1meg)"


def current_step(healthy, departed):
    """Zero at the start, healthy from 1 us, the departed value from 5 us on."""
    return f"dc 0 pwl(0 0 1u {healthy} 5u {healthy} 5.1u {departed})"


def write_deck(directory, cases, limit=None, garble=None):
    """One deck over len(cases) cases. Each case maps a vector to a source spec (a node
    voltage), a float (a scalar) or None (left undefined); unnamed vectors take DEFAULTS.
    garble is (vector, garble node spec): NaN is added to that vector where the node is high."""
    sources = []
    lets = []
    for case, signals in enumerate(cases, 1):
        lets.append(f"  if $case = {case}")
        for name, default in DEFAULTS.items():
            spec = signals.get(name, default)
            if spec is None:
                continue
            if isinstance(spec, float):
                lets.append(f"    let {name} = {spec!r}")
                continue
            node = f"{name}_{case}"
            sources.append(f"v{node} {node} 0 {spec}")
            expression = f"v({node})"
            if garble and garble[0] == name:
                expression += NAN_TERM
            lets.append(f"    let {name} = {expression}")
        lets.append("  end")
    if garble:
        sources.append(f"vgarble garble 0 {garble[1]}")

    stop_after = [f"  stop after {limit}"] if limit else []
    case_list = " ".join(str(case) for case in range(1, len(cases) + 1))
    lines = [
        "window include check",
        *sources,
        ".control",
        "set num_threads=1",
        "set finished = 1",
        "set ppworst = 0",
        "set devworst = 0",
        f"foreach case {case_list}",
        f"  set stop = {STOP!r}",
        *stop_after,
        f"  tran {STEP!r} $stop 0 {STEP!r}",
        *lets,
        f".include {INCLUDE}",
        "end",
        "if $finished = 1",
        '  echo "cm_pp_mv = $ppworst"',
        '  echo "idd_dev_pct = $devworst"',
        "end",
        ".endc",
        ".end",
    ]
    deck = directory / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(directory, cases, **options):
    """Return the printed figures as a dict, and the whole output."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    deck = write_deck(directory, cases, **options)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=directory,
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr
    figures = {
        match.group(1): float(match.group(2))
        for match in re.finditer(r"^(cm_pp_mv|idd_dev_pct) = (\S+)\s*$", output, re.MULTILINE)
    }
    return figures, output


def test_known_answer(tmp_path):
    figures, output = run(tmp_path, [{"cm_o1": sine(3e-3)}])
    assert figures["cm_pp_mv"] == pytest.approx(6.0, rel=0.02), output
    assert figures["idd_dev_pct"] < 1e-6, output


def test_window(tmp_path):
    # window is 4 us to 6 us: the first pulse ends 0.4 us before it, the second ends 1.4 us
    # before stop, so a window of 1 us or 3 us is caught either way
    before = "dc 0.6 pwl(0 0.6 2.5u 0.6 2.6u 1.6 3.5u 1.6 3.6u 0.6)"
    figures, output = run(tmp_path, [{"cm_z2": before}])
    assert figures["cm_pp_mv"] < 0.1, output

    inside = "dc 0.6 pwl(0 0.6 4.2u 0.6 4.3u 1.6 4.5u 1.6 4.6u 0.6)"
    figures, output = run(tmp_path, [{"cm_z2": inside}])
    assert figures["cm_pp_mv"] == pytest.approx(1000, rel=0.02), output


@pytest.mark.parametrize("name", COMMON_MODES)
def test_each_common_mode(tmp_path, name):
    figures, output = run(tmp_path, [{name: sine(2.5e-3)}])
    assert figures["cm_pp_mv"] == pytest.approx(5.0, rel=0.02), output


@pytest.mark.parametrize("amplitudes", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_worst_common_mode(tmp_path, amplitudes):
    signals = {"cm_x1": sine(amplitudes[0]), "cm_o2": sine(amplitudes[1], level=0.65)}
    figures, output = run(tmp_path, [signals])
    assert figures["cm_pp_mv"] == pytest.approx(10.0, rel=0.02), output


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_case(tmp_path, reverse):
    # the larger swing and the larger departure come from different cases
    first = {"cm_z1": sine(4e-3), "idd1": current_step(1e-3, 1.05e-3)}
    second = {"cm_z1": sine(1.5e-3), "idd2": current_step(2e-3, 1.7e-3)}
    cases = [second, first] if reverse else [first, second]
    figures, output = run(tmp_path, cases)
    assert "case 2:" in output
    assert figures["cm_pp_mv"] == pytest.approx(8.0, rel=0.02), output
    assert figures["idd_dev_pct"] == pytest.approx(15.0, rel=0.01), output


# idd1 against 1 mA and idd2 against 2 mA, so swapped or halved references are seen too
@pytest.mark.parametrize(
    "idd1, idd2",
    [
        (1.08e-3, 1.76e-3),
        (0.88e-3, 2.16e-3),
        (1.12e-3, 1.84e-3),
        (0.92e-3, 2.24e-3),
    ],
)
def test_supply_departure(tmp_path, idd1, idd2):
    signals = {"idd1": current_step(1e-3, idd1), "idd2": current_step(2e-3, idd2)}
    figures, output = run(tmp_path, [signals])
    assert figures["idd_dev_pct"] == pytest.approx(12.0, rel=0.01), output
    assert figures["cm_pp_mv"] < 1e-6, output


def test_early_end(tmp_path):
    figures, output = run(tmp_path, [{}, {}], limit=100)
    assert figures == {}, output
    assert "case 1: ended before its stop time" in output
    assert "case 2:" not in output


@pytest.mark.parametrize("name", list(DEFAULTS))
def test_missing_vector(tmp_path, name):
    figures, output = run(tmp_path, [{name: None}])
    assert figures == {}, output
    assert "an input vector is missing" in output


def test_wrong_length(tmp_path):
    figures, output = run(tmp_path, [{"cm_x2": 0.63}])
    assert figures == {}, output
    assert "of the wrong length" in output


# ngspice refuses 0/0 and log of a negative number, and takes sqrt of a negative number to a
# complex vector, so the NaN comes from inf - inf
NODE_VECTORS = COMMON_MODES + ["idd1", "idd2"]


@pytest.mark.parametrize("name", NODE_VECTORS)
def test_nan_throughout(tmp_path, name):
    figures, output = run(tmp_path, [{}], garble=(name, "dc 1000"))
    assert figures == {}, output
    assert "not a number" in output


@pytest.mark.parametrize("name", NODE_VECTORS)
def test_nan_in_window(tmp_path, name):
    garble = (name, "dc 0 pwl(0 0 5u 0 5.01u 1000 5.2u 1000 5.21u 0)")
    figures, output = run(tmp_path, [{}], garble=garble)
    assert figures == {}, output
