"""Corner models"""

import shutil
import subprocess

import pytest

from aloe_sizer import kit, models, runner
from conftest import CASES, ROOT
from figures import figure, printed, read_values

CONFIG = "tests/cases/passives.toml"
DECK = CASES / "passives.sp"
CELL = CASES / "passives_pair.spice"
LIMITS = ROOT / models.LIMITS
FIGURES = {"c_ff": "mim_unit", "r_kohm": "xhigh_po"}
SAMPLES = (1, 2)

# ss section of the kit as it stands, nominal resistors and capacitors
SS_NOMINAL = models.Corner("ss_nominal", "ss", 3.0, -40)


def corner(name):
    return models.chosen(models.corners(LIMITS), [name])[0]


def runner_deck(chosen, seed=None):
    """The passives deck with the corner's header, its cell, and a raw file after each print."""
    title, rest = DECK.read_text().split("\n", 1)
    lines = [title, models.header(chosen, seed).rstrip(), CELL.read_text().rstrip()]
    written = 0
    for line in rest.splitlines():
        if line.strip() == ".endc":
            lines.append("rusage everything")
        lines.append(line)
        if line.startswith("print "):
            lines.append(f"write RAW/run_{written}.raw {line.split()[1]}")
            written += 1
    return "\n".join(lines) + "\n"


def runner_figures(result):
    """Each printed figure, from the raw file written after its print line."""
    printed_names = [line.split()[1] for line in DECK.read_text().splitlines() if line.startswith("print ")]
    found = {}
    for plot, name in enumerate(printed_names):
        value = complex(result.vector(name, plot)[0])
        assert value.imag == 0, f"{result.name}: {name} came out complex, {value}"
        found[name] = value.real
    assert sorted(found) == sorted(FIGURES), f"{DECK} prints {printed_names}"
    return found


def signoff_sim(folder, *options):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, "passives", "--schematic", "-j", "2", "--out", str(folder), *options]
    print("running " + " ".join(command))
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(run.stdout[-2000:])
    assert run.returncode == 0, f"signoff sim failed with {run.returncode}: {run.stdout[-2000:]}{run.stderr[-2000:]}"
    return folder


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    runs = [runner.Run(name, runner_deck(corner(name))) for name in ("tt", "ss_cold")]
    runs.append(runner.Run(SS_NOMINAL.name, runner_deck(SS_NOMINAL)))
    runs += [runner.Run(f"tt_sample_{seed}", runner_deck(corner("tt"), seed)) for seed in SAMPLES]
    print(f"running {', '.join(run.name for run in runs)} through models.header and runner.simulate")
    results = runner.simulate(runs, tmp_path_factory.mktemp("passives"), jobs=2)
    found = {name: runner_figures(result) for name, result in results.items()}
    for name, values in found.items():
        print(f"runner {name}: c_ff {values['c_ff']:.4f} fF, r_kohm {values['r_kohm']:.4f} kOhm")
    return found


@pytest.fixture(scope="module")
def theirs(tmp_path_factory):
    folder = signoff_sim(tmp_path_factory.mktemp("signoff"), "--corner", "tt,ss_cold")
    values = read_values(folder / "spec" / "values.csv")
    return {(name, where): figure(values, row, where) for name, row in FIGURES.items() for where in ("tt", "ss_cold")}


@pytest.fixture(scope="module")
def their_samples(tmp_path_factory):
    folder = signoff_sim(tmp_path_factory.mktemp("samples"), "--corner", "tt", "--samples", str(len(SAMPLES)))
    found = {}
    for seed in SAMPLES:
        log = folder / "spec" / "passives" / f"tt_sample_{seed}" / "run.log"
        assert log.is_file(), f"signoff wrote no {log}"
        found[seed] = {name: printed(log.read_text(), name) for name in FIGURES}
    return found


# agreement with signoff

@pytest.mark.parametrize("where", ["ss_cold", "tt"])
@pytest.mark.parametrize("name", list(FIGURES))
def test_passives_agree_with_signoff(ours, theirs, name, where):
    mine, signed = ours[where][name], theirs[name, where]
    print(f"{name} at {where}: runner {mine:.5f}, signoff {signed:.5f}")
    assert mine == pytest.approx(signed, rel=0.01)


@pytest.mark.parametrize("name", list(FIGURES))
def test_mismatch_samples_agree_with_signoff(ours, their_samples, name):
    for seed in SAMPLES:
        mine, signed = ours[f"tt_sample_{seed}"][name], their_samples[seed][name]
        print(f"{name} of sample {seed}: runner {mine:.5f}, signoff {signed:.5f}")
        assert mine == pytest.approx(signed, rel=0.01)
    assert ours["tt_sample_1"]["r_kohm"] != ours["tt_sample_2"]["r_kohm"]


# the corner's passives

@pytest.mark.parametrize("name", list(FIGURES))
def test_passives_move_between_tt_and_ss_cold(ours, theirs, name):
    for tool, tt, cold in (("runner", ours["tt"][name], ours["ss_cold"][name]),
                           ("signoff", theirs[name, "tt"], theirs[name, "ss_cold"])):
        print(f"{name} from {tool}: ss_cold is {cold / tt:.4f} of tt")
        assert cold / tt > 1.10


@pytest.mark.parametrize("name", list(FIGURES))
def test_kit_ss_section_alone_gives_nominal_passives(ours, name):
    # Compare ss at -40 C with tt at 27 C, because neither device moves with temperature in ngspice.
    # The MIM model has no temperature term, and the xhigh_po resistor gets none of its tc1.
    print(f"{name}: plain ss section {ours['ss_nominal'][name]:.5f}, tt {ours['tt'][name]:.5f}")
    assert ours["ss_nominal"][name] == pytest.approx(ours["tt"][name], rel=0.001)


# hand figures at tt

def test_mim_unit_at_tt_agrees_with_the_kit_formula(ours):
    # sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom.spice
    area_ff = 2.0
    bias_um = 0.15
    hand = area_ff * (5 + bias_um) ** 2
    print(f"MIM unit at tt: runner {ours['tt']['c_ff']:.4f} fF, hand {hand:.4f} fF")
    assert ours["tt"]["c_ff"] == pytest.approx(hand, rel=0.01)


def test_xhigh_po_at_tt_agrees_with_the_kit_formula(ours):
    # Leave out the body's tc1, which ngspice does not apply to this resistor (see the plain ss test).
    # The sheet resistance is that of parameters_res_nom.spice, the end and width terms those of
    # models_resistors.spice.
    sheet = 2000.0
    width, length = 0.35, 5.0
    body_width = width - 0.056 - 0.0672 * (0.69 - width)
    body = sheet * (length - 0.0592) / body_width
    head = 188.2 / (body_width + 1.41)
    hand = (body + 2 * head) / 1000
    print(f"xhigh_po at tt: runner {ours['tt']['r_kohm']:.4f} kOhm, hand {hand:.4f} kOhm")
    assert ours["tt"]["r_kohm"] == pytest.approx(hand, rel=0.01)


# headers

def test_ss_cold_header_loads_high_passives():
    text = models.header(corner("ss_cold"))
    print(text)
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "res_high__cap_high.spice",
                 "res_high__cap_high__lin.spice"):
        assert name in text, f"the ss_cold header loads no {name}"
    for name in ("_nom", "typical"):
        assert name not in text, f"the ss_cold header still loads {name}"
    assert ".temp -40\n" in text and ".param vdd=3\n" in text


def test_tt_header_loads_nominal_passives():
    text = models.header(corner("tt"))
    assert "parameters_res_nom" in text and "res_typical__cap_typical.spice" in text
    assert "_high" not in text and "_low" not in text


def test_a_seed_loads_the_mismatch_section():
    plain, sampled = models.header(corner("tt")), models.header(corner("tt"), seed=5)
    assert ".param MC_MM_SWITCH=0" in plain and ".option seed=1\n" in plain
    assert ".param MC_MM_SWITCH=1" in sampled and ".option seed=5\n" in sampled


def test_seed_zero_is_a_sample_of_its_own():
    assert ".option seed=0\n" in models.header(corner("tt"), seed=0)


# corners and broken inputs

def test_corners_of_the_limits_file():
    every = models.corners(LIMITS)
    print([chosen.name for chosen in every])
    assert [chosen.name for chosen in every] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    assert corner("ss_cold") == models.Corner("ss_cold", "ss", 3.0, -40.0, "high", "high")


def test_chosen_corners_keep_the_file_order():
    every = models.corners(LIMITS)
    for names in (["ss_cold", "tt"], ["tt", "ss_cold"]):
        assert [chosen.name for chosen in models.chosen(every, names)] == ["tt", "ss_cold"]


def test_unknown_corner_name_fails():
    with pytest.raises(models.ModelError, match="no corner ss_freezing"):
        models.chosen(models.corners(LIMITS), ["tt", "ss_freezing"])


def test_process_the_kit_lacks_fails():
    with pytest.raises(models.ModelError, match="no section xx"):
        models.header(models.Corner("odd", "xx", 3.3, 27))


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        models.cards(corner("tt"), kit_name="nokit")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(models.ModelError, match="no such limits file"):
        models.corners(tmp_path / "absent.limits.toml")


@pytest.mark.parametrize("case, message", [
    ("limits_garbled", "not a readable TOML file"),
    ("limits_no_vdd", "lacks name, process, vdd or temp"),
    ("limits_mixed_passives", "res and cap both typ"),
    ("limits_no_corners", "no \\[\\[corner\\]\\] entries"),
])
def test_broken_limits_file_fails(case, message):
    with pytest.raises(models.ModelError, match=message) as failure:
        models.corners(CASES / f"{case}.toml")
    print(failure.value)
