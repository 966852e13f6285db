"""Kit model sections in decks"""

import shutil
from pathlib import Path
from string import Template

import pytest

from unfurl_margins.cells.catalogue import model_library
from unfurl_margins.spice.models import ModelSectionError, section_cards, section_text
from unfurl_margins.spice.runner import Runner, SimulationError, install_prefix, run_batch, spinit_path
from unfurl_margins.spice.session import Sessions

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "models"
REFUSALS = CASES / "sections.lib"

# Each inverter at the three corners of its supply, one per process section
CORNERS_1V8 = [("tt_025C_1v80", "tt", 1.80, 25), ("ss_100C_1v60", "ss", 1.60, 100), ("ff_n40C_1v95", "ff", 1.95, -40)]
CORNERS_5V0 = [("tt_025C_5v00", "tt", 5.00, 25), ("ss_100C_4v50", "ss", 4.50, 100), ("ff_n40C_5v50", "ff", 5.50, -40)]
INVERTERS = {
    "inv_svt_r2": (ROOT / "netlists" / "inv_svt_r2.sp", CORNERS_1V8),
    "inv_lvt_r2": (CASES / "inv_lvt_r2.sp", CORNERS_1V8),
    "inv_hv_r2": (ROOT / "netlists" / "inv_hv_r2.sp", CORNERS_5V0),
}
SWEEP_CASES = [(cell, *corner) for cell, (_, corners) in INVERTERS.items() for corner in corners]

# Points of each sweep
SWEEP_POINTS = 1800


def kit_section_lines(section):
    """Return the lines between a section's .lib and .endl lines of the kit's library, as the file has them."""
    lines = model_library().read_text().splitlines()
    start = lines.index(f".lib {section}")
    return lines[start + 1 : lines.index(f".endl {section}", start)]


def sweep_deck(cell, corner, vdd, temp, models):
    """Render the sweep case of one inverter with the given model lines."""
    netlist, _ = INVERTERS[cell]
    return Template((CASES / "sweep.sp").read_text()).substitute(
        cell=cell,
        corner=corner,
        models=models,
        netlist=netlist,
        temp=f"{temp:g}",
        vdd=f"{vdd:.6g}",
        step=f"{vdd / SWEEP_POINTS:.9g}",
    )


def library_line(section):
    return f'.lib "{model_library()}" {section}'


# The kit's sections


@pytest.mark.kit
@pytest.mark.parametrize("section", ["tt", "ss", "ff"])
def test_kit_section_gives_its_params_and_absolute_includes(section):
    print(f"models: section {section} of {model_library()}")
    cards = section_cards(model_library(), section)
    kept = [line.strip() for line in kit_section_lines(section) if line.strip() and not line.startswith("*")]
    print(f"models: {len(cards)} cards of {len(kit_section_lines(section))} lines")

    # Expect every .param line as it stands and every include made absolute
    assert len(cards) == len(kept) == 18
    for card, line in zip(cards, kept):
        if line.startswith(".param"):
            assert card == line
        else:
            target = line.split()[1]
            path = Path(card.split('"')[1])
            assert card == f'.include "{path}"'
            assert path.is_absolute() and path.is_file()
            assert path == model_library().parent / target
    assert not any(card.lower().startswith(".lib") for card in cards)


@pytest.mark.kit
def test_section_text_names_the_section_in_a_comment():
    text = section_text(model_library(), "tt")
    print(f"models: first line {text.splitlines()[0]!r}")
    assert text.splitlines()[0] == f"* Kit models: the lines of section tt of {model_library()}"
    assert text.splitlines()[1:] == section_cards(model_library(), "tt")


def test_section_with_a_blank_line_and_a_comment_loads():
    print("models: the good section of the refusal cases")
    assert section_cards(REFUSALS, "GOOD") == [".param good_factor=1", f'.include "{CASES / "good.inc"}"']


@pytest.mark.parametrize(
    "section, message",
    [
        ("other_card", r"line 13: only \.param and \.include cards are taken: \.option scale=1"),
        ("nested", r"line 19: a nested \.lib is refused: \.lib \"sections.lib\" good"),
        ("continued", r"line 25: only \.param and \.include cards are taken: \+ factor=1"),
        ("missing_include", r"line 30: included file .*absent\.inc does not exist"),
        ("wrong_end", r"line 36: the section ends with \.endl good"),
        ("unclosed", r"the section has no \.endl"),
        ("absent", r"the file holds no such section"),
    ],
)
def test_refused_section_names_the_file_and_the_section(section, message):
    print(f"models: section {section} of the refusal cases")
    with pytest.raises(ModelSectionError, match=rf"^{REFUSALS} section {section}\b.*{message}") as caught:
        section_cards(REFUSALS, section)
    print(f"models: refused with {caught.value}")


def test_missing_library_file_names_the_file_and_the_section(tmp_path):
    missing = tmp_path / "nokit.lib.spice"
    print(f"models: section tt of {missing}")
    with pytest.raises(ModelSectionError, match=rf"^{missing} section tt: the library file does not exist"):
        section_cards(missing, "tt")


# Byte-identical sweeps


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, corner, section, vdd, temp", SWEEP_CASES)
def test_section_lines_sweep_byte_identical_to_lib(tmp_path, cell, corner, section, vdd, temp):
    print(f"models: {cell} at {corner}, a sweep of {SWEEP_POINTS} steps through .lib and through the section's lines")
    outputs = {}
    for name, models in (("lib", library_line(section)), ("section", section_text(model_library(), section))):
        runner = Runner(tmp_path / f"cache_{name}")
        result = runner.run(sweep_deck(cell, corner, vdd, temp, models), tmp_path / name, ["sweep.txt"])
        outputs[name] = result.outputs["sweep.txt"]
        print(f"models: {name} run took {result.core_seconds:.2f} core-seconds")
    assert len(outputs["section"].splitlines()) >= SWEEP_POINTS
    assert outputs["section"] == outputs["lib"]


@pytest.mark.ngspice
def test_section_lines_sweep_byte_identical_to_lib_in_a_session(tmp_path):
    print("models: inv_svt_r2 at tt_025C_1v80 in two libngspice sessions, through .lib and through the section's lines")
    outputs = {}
    for name, models in (("lib", library_line("tt")), ("section", section_text(model_library(), "tt"))):
        circuit = sweep_deck("inv_svt_r2", "tt_025C_1v80", 1.8, 25, models).split(".control")[0] + ".end\n"
        sessions = Sessions(tmp_path / f"cache_{name}")
        with sessions.open(circuit, tmp_path / name, "circuit.sp", {"test": "models"}) as session:
            files = session.run([f"dc va 0 1.8 {1.8 / SWEEP_POINTS:.9g}", "wrdata sweep.txt v(y)"], ["sweep.txt"], "sweep")
        outputs[name] = files["sweep.txt"]
        print(f"models: {name} session took {session.core_seconds:.2f} core-seconds")
    assert len(outputs["section"].splitlines()) >= SWEEP_POINTS
    assert outputs["section"] == outputs["lib"]


# A decoy in the run folder (design review, fourth round, G1)


@pytest.fixture
def decoy_deck():
    return sweep_deck("inv_svt_r2", "tt_025C_1v80", 1.8, 25, section_text(model_library(), "tt"))


@pytest.mark.ngspice
def test_decoy_in_the_working_folder_reaches_ngspice(tmp_path, decoy_deck):
    print("models: batch ngspice started by hand in a folder that holds the deck and a decoy all.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text(decoy_deck)
    shutil.copy(CASES / "decoy" / "all.spice", tmp_path / "all.spice")
    with pytest.raises(SimulationError, match="decoy-file-that-does-not-exist") as caught:
        run_batch("ngspice", deck, 600)
    print(f"models: the decoy broke the run: {str(caught.value).splitlines()[0]}")


@pytest.mark.ngspice
def test_decoy_in_the_run_folder_never_reaches_the_runner(tmp_path, decoy_deck):
    print("models: the runner on the same deck, once with a decoy all.spice in its run folder")
    clean = Runner(tmp_path / "cache_clean").run(decoy_deck, tmp_path / "clean", ["sweep.txt"])
    (tmp_path / "decoyed").mkdir()
    shutil.copy(CASES / "decoy" / "all.spice", tmp_path / "decoyed" / "all.spice")
    decoyed = Runner(tmp_path / "cache_decoyed").run(decoy_deck, tmp_path / "decoyed", ["sweep.txt"])
    assert not decoyed.cached
    assert decoyed.outputs["sweep.txt"] == clean.outputs["sweep.txt"]
    assert "decoy" not in decoyed.log


@pytest.mark.ngspice
def test_decoy_in_the_run_folder_never_reaches_a_session(tmp_path, decoy_deck):
    print("models: a session of the same circuit, once with a decoy all.spice in its run folder")
    circuit = decoy_deck.split(".control")[0] + ".end\n"
    outputs = {}
    for name in ("clean", "decoyed"):
        (tmp_path / name).mkdir()
        if name == "decoyed":
            shutil.copy(CASES / "decoy" / "all.spice", tmp_path / name / "all.spice")
        with Sessions(tmp_path / f"cache_{name}").open(circuit, tmp_path / name, "circuit.sp", {}) as session:
            outputs[name] = session.run(["dc va 0 1.8 0.01", "wrdata sweep.txt v(y)"], ["sweep.txt"], "sweep")
    assert outputs["decoyed"] == outputs["clean"]


@pytest.mark.ngspice
def test_decoy_beside_an_earlier_include_reaches_ngspice(tmp_path):
    print("models: a decoy all.spice beside the netlist, included before and after the kit's model lines")
    folder = tmp_path / "netlists"
    folder.mkdir()
    netlist = folder / "inv_svt_r2.sp"
    shutil.copy(ROOT / "netlists" / "inv_svt_r2.sp", netlist)
    shutil.copy(CASES / "decoy" / "all.spice", folder / "all.spice")
    lines = sweep_deck("inv_svt_r2", "tt_025C_1v80", 1.8, 25, section_text(model_library(), "tt")).splitlines()
    lines = [f'.include "{netlist}"' if line.startswith('.include "') and line.endswith('inv_svt_r2.sp"') else line for line in lines]

    # Expect the models-first deck to run and the netlist-first deck to read the decoy
    (tmp_path / "first").mkdir()
    (tmp_path / "first" / "deck.sp").write_text("\n".join(lines) + "\n")
    run_batch("ngspice", tmp_path / "first" / "deck.sp", 600)
    include = lines.index(f'.include "{netlist}"')
    lines.insert(1, lines.pop(include))
    (tmp_path / "later").mkdir()
    (tmp_path / "later" / "deck.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="decoy-file-that-does-not-exist"):
        run_batch("ngspice", tmp_path / "later" / "deck.sp", 600)


def test_every_deck_template_loads_the_models_before_any_other_include():
    print("models: the order of the model lines in decks/*.sp")
    templates = sorted((ROOT / "decks").glob("*.sp"))
    assert templates
    for template in templates:
        lines = [line.strip() for line in template.read_text().splitlines()]
        includes = [index for index, line in enumerate(lines) if line.lower().startswith((".include", ".inc ", ".lib"))]
        print(f"models: {template.name} has the model lines at line {lines.index('${models}') + 1}")
        assert includes and min(includes) > lines.index("${models}")
        assert not any(lines[index].lower().startswith(".lib") for index in includes)


def test_runner_refuses_a_relative_include(tmp_path):
    print("models: a deck that includes a file by a relative path")
    deck = '* Relative include\n.include "all.spice"\n.options num_threads=1\n.end\n'
    with pytest.raises(SimulationError, match=r'\.include "all\.spice" names a relative path'):
        Runner(tmp_path / "cache").run(deck, tmp_path / "run", ["out.txt"])


# The start-up file in the cache keys


SPINIT_MARKER = "spinit-of-the-cache-key-test"


@pytest.fixture
def edited_spinit(tmp_path, monkeypatch):
    """Point SPICE_SCRIPTS at a copy of the installation's spinit that echoes a marker."""
    installed = spinit_path(install_prefix())
    folder = tmp_path / "scripts"
    folder.mkdir()
    (folder / "spinit").write_text(installed.read_text() + f"echo {SPINIT_MARKER}\n")
    return folder


DIVIDER = """* Divider of the start-up file tests
.options num_threads=1
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
wrdata out.txt v(out)
quit
.endc
.end
"""


@pytest.mark.ngspice
def test_edited_spinit_reaches_ngspice_and_misses_the_runner_cache(tmp_path, monkeypatch, edited_spinit):
    print(f"models: a batch run before and after SPICE_SCRIPTS names {edited_spinit}")
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    first = Runner(tmp_path / "cache").run(DIVIDER, tmp_path / "first", ["out.txt"])
    monkeypatch.setenv("SPICE_SCRIPTS", str(edited_spinit))
    runner = Runner(tmp_path / "cache")
    assert runner.spinit == edited_spinit / "spinit"
    second = runner.run(DIVIDER, tmp_path / "second", ["out.txt"])
    print(f"models: keys {first.key[:12]} and {second.key[:12]}, second cached {second.cached}")
    assert SPINIT_MARKER not in first.log
    assert not second.cached and second.key != first.key
    assert SPINIT_MARKER in second.log


@pytest.mark.ngspice
def test_edited_spinit_reaches_a_session_and_misses_its_cache(tmp_path, monkeypatch, edited_spinit):
    print(f"models: a session before and after SPICE_SCRIPTS names {edited_spinit}")
    circuit = DIVIDER.split(".control")[0] + ".end\n"
    monkeypatch.delenv("SPICE_SCRIPTS", raising=False)
    keys, logs = [], []
    for name in ("first", "second"):
        if name == "second":
            monkeypatch.setenv("SPICE_SCRIPTS", str(edited_spinit))
        sessions = Sessions(tmp_path / "cache")
        with sessions.open(circuit, tmp_path / name, "circuit.sp", {}) as session:
            session.run(["op", "wrdata out.txt v(out)"], ["out.txt"], "op")
            keys.append(session.key)
            logs.append(session.live.log[0] if session.live else "")
    print(f"models: keys {keys[0][:12]} and {keys[1][:12]}")
    assert keys[0] != keys[1]
    assert SPINIT_MARKER not in logs[0]
    assert SPINIT_MARKER in logs[1]


def test_missing_spinit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_SCRIPTS", str(tmp_path))
    print(f"models: SPICE_SCRIPTS names {tmp_path}, which holds no spinit")
    with pytest.raises(SimulationError, match=rf"start-up file {tmp_path}/spinit does not exist"):
        spinit_path(install_prefix())
