"""Reader fuzz tests"""

import hashlib
import json
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from unfurl_margins import cli
from unfurl_margins.fuzz import FuzzError, mutate
from unfurl_margins.fuzz.mutate import Seed, inputs, mutators
from unfurl_margins.fuzz.readers import Case, Reader, catalogue, read
from unfurl_margins.fuzz.run import (
    Crash,
    Tally,
    _frames,
    baseline,
    parse_count,
    parse_seed,
    place,
    prepare,
    raised_at,
    replay,
    run,
    select,
    stream,
)

ROOT = Path(__file__).resolve().parents[1]
SEED = Seed("input.toml", b'[corner.tt]\nvdd = 1.8\ncells = ["inv", "nand"]\nindex = [1.0, 2.0, 3.0]\n', "toml")
COUNT = 40

# Small seeds of each form for the mutation classes
JSON_SEED = b'{"cell": "inv", "pins": {"A": {"vil": 0.7}}, "index_1": [1.0, 2.0, 3.0]}'
FUNCTION_SEED = b"(!A&!B)"

# Calls of one mutator before a class counts as never made
TRIES = 20000


class StubError(ValueError):
    """The stub reader's own refusal."""


def stub(failure, name="stub.read"):
    """Return a reader of one file that accepts its real input and meets every other with failure."""

    def call(folder, seed):
        if (folder / seed.path).read_bytes() != SEED.data:
            failure()

    return Reader(name, "tests/test_fuzz.py", (StubError,), lambda root: Case([SEED], call))


def crash():
    raise KeyError("vdd")


def refuse():
    raise StubError("not the stub's input")


def fuzzed(tmp_path, readers, names=None, count=COUNT, seed="1"):
    """Run the fuzz into tmp_path and return its status and report."""
    report = tmp_path / "reports" / "fuzz.md"
    status = run(readers, tmp_path, names, seed, count, report, tmp_path / "examples", "0123abc", "unfurl fuzz (test)")
    return status, report.read_text()


def row(text, name):
    """Return the report's counts of one reader as a dict."""
    header = ["reader", "source", "refusal", "inputs", "refused", "accepted", "crashed", "distinct", "seconds"]
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0] == name and len(cells) == len(header):
            return dict(zip(header, cells))
    raise AssertionError(f"no row of {name} in the report")


# Outcomes and the exit status


def test_a_crashing_reader_is_counted_as_crashed_and_fails_the_run(tmp_path):
    status, text = fuzzed(tmp_path, [stub(crash)])
    counts = row(text, "stub.read")
    print(f"fuzz: stub that crashes gave {counts}")
    assert status == 1
    assert counts["inputs"] == str(COUNT) and counts["refused"] == "0"
    assert int(counts["crashed"]) >= 1 and int(counts["crashed"]) + int(counts["accepted"]) == COUNT
    assert counts["distinct"] == "1"

    # Key the crash by its type and the stub's raising line
    assert f"| stub.read | KeyError | tests/test_fuzz.py:{crash.__code__.co_firstlineno + 1} |" in text

    # Save the input and its traceback
    example = tmp_path / "examples" / "stub.read" / "1-KeyError"
    record = json.loads((example / "crash.json").read_text())
    assert record["reader"] == "stub.read" and record["input"] == "input.toml" and record["exception"] == "KeyError"
    assert "Traceback" in record["traceback"]
    assert (example / "input.toml").read_bytes() != SEED.data


def test_a_saved_crash_replays_until_the_reader_is_fixed(tmp_path):
    fuzzed(tmp_path, [stub(crash)])
    example = tmp_path / "examples" / "stub.read" / "1-KeyError"
    print(f"fuzz: replaying {example}")
    assert replay([stub(crash)], tmp_path, example) == 1
    assert replay([stub(refuse)], tmp_path, example) == 0


def test_a_reader_raising_its_own_type_refuses_and_passes_the_run(tmp_path):
    status, text = fuzzed(tmp_path, [stub(refuse)])
    counts = row(text, "stub.read")
    print(f"fuzz: stub that refuses gave {counts}")
    assert status == 0
    assert counts["crashed"] == "0" and counts["distinct"] == "0"
    assert int(counts["refused"]) >= 1 and int(counts["refused"]) + int(counts["accepted"]) == COUNT
    assert "No reader crashed." in text
    assert not (tmp_path / "examples" / "stub.read").exists()


def test_one_crashing_reader_among_others_fails_the_run(tmp_path):
    status, text = fuzzed(tmp_path, [stub(refuse, "stub.refuse"), stub(crash, "stub.crash")])
    assert status == 1
    assert row(text, "stub.refuse")["crashed"] == "0"
    assert int(row(text, "stub.crash")["crashed"]) >= 1


def test_the_report_names_the_seed_count_and_commit(tmp_path):
    _, text = fuzzed(tmp_path, [stub(refuse)], seed="20261223", count=7)
    first = text.splitlines()[2]
    print(f"fuzz: report opens with {first}")
    assert "commit 0123abc" in first and "seed 20261223" in first and "7 inputs per reader" in first


def test_a_run_leaves_older_examples_of_other_readers(tmp_path):
    kept = tmp_path / "examples" / "other.read" / "1-KeyError"
    kept.mkdir(parents=True)
    old = tmp_path / "examples" / "stub.read" / "9-TypeError"
    old.mkdir(parents=True)
    fuzzed(tmp_path, [stub(refuse)])
    assert kept.is_dir() and not old.exists()


# Refused runs


@pytest.mark.parametrize("count", ["ten", "", " ", "0", "-1", "1.5", "1e3", "0x10"])
def test_a_garbled_count_is_refused(tmp_path, count):
    with pytest.raises(FuzzError, match="count"):
        fuzzed(tmp_path, [stub(refuse)], count=count)
    assert not (tmp_path / "reports").exists()


def test_a_count_of_one_is_taken():
    assert parse_count("1") == 1 and parse_count("10000") == 10000


@pytest.mark.parametrize("seed", ["x", "", "-1", "1.5"])
def test_a_garbled_seed_is_refused(seed):
    with pytest.raises(FuzzError, match="seed"):
        parse_seed(seed)


def test_a_seed_of_zero_is_taken():
    assert parse_seed("0") == 0


def test_an_unknown_reader_is_refused(tmp_path):
    with pytest.raises(FuzzError, match="no reader catalogue.nothing"):
        select(catalogue(), ["catalogue.nothing"])
    with pytest.raises(FuzzError, match="no reader stub.other"):
        fuzzed(tmp_path, [stub(refuse)], names=["stub.other"])
    assert not (tmp_path / "reports").exists()


def test_a_reader_given_twice_is_refused():
    with pytest.raises(FuzzError, match="more than once"):
        select(catalogue(), ["catalogue.load_cells", "catalogue.load_cells"])


def test_the_command_refuses_a_garbled_count_and_an_unknown_reader(tmp_path):
    report = tmp_path / "fuzz.md"
    for extra, message in ((["--count", "ten"], "count 'ten'"), (["--reader", "nokit.read"], "no reader nokit.read")):
        with pytest.raises(SystemExit) as stopped:
            cli.main(["--root", str(ROOT), "fuzz", *extra, "--report", str(report)])
        print(f"fuzz: {stopped.value.code}")
        assert message in str(stopped.value.code) and str(stopped.value.code).startswith("fuzz: FAIL ")
    assert not report.exists()


def test_a_reader_that_refuses_its_real_input_fails_the_run(tmp_path):
    reader = Reader("stub.read", "tests/test_fuzz.py", (StubError,), lambda root: Case([SEED], lambda folder, seed: refuse()))
    with pytest.raises(FuzzError, match="real input input.toml is not accepted"):
        fuzzed(tmp_path, [reader])


def test_a_reader_without_its_real_input_fails_the_run(tmp_path):
    reader = Reader("stub.read", "tests/test_fuzz.py", (StubError,), lambda root: Case([Seed("x", read(root, "absent.toml"), "toml")], None))
    with pytest.raises(FuzzError, match="absent.toml does not exist"):
        fuzzed(tmp_path, [reader])


def test_a_folder_without_a_crash_record_is_refused(tmp_path):
    with pytest.raises(FuzzError, match="not a crash example"):
        replay([stub(crash)], tmp_path, tmp_path)


# Inputs


def digest(seed, name, count=200):
    found = hashlib.sha256()
    for chosen, data, description in inputs(stream(seed, name), [SEED], count):
        found.update(chosen.path.encode() + data + description.encode())
    return found.hexdigest()


def test_the_same_seed_gives_the_same_inputs():
    assert digest(20261223, "stub.read") == digest(20261223, "stub.read")


def test_another_seed_gives_other_inputs():
    assert digest(20261223, "stub.read") != digest(20261224, "stub.read")


def test_another_reader_gives_other_inputs():
    assert digest(20261223, "stub.read") != digest(20261223, "stub.other")


def test_the_inputs_do_not_follow_the_hash_salt():
    program = "from test_fuzz import digest; print(digest(20261223, 'stub.read', 50))"
    found = []
    for salt in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=salt, PYTHONPATH=str(Path(__file__).parent))
        done = subprocess.run([sys.executable, "-c", program], capture_output=True, text=True, env=environment, check=True)
        found.append(done.stdout.strip())
    print(f"fuzz: digests under two hash salts {found}")
    assert found[0] == found[1] == digest(20261223, "stub.read", 50)


def made(mutator, data, form, wanted):
    """Call one mutator until it makes an input that wanted accepts, and return that input."""
    assert mutator in mutators(form)
    rng = random.Random(0)
    for _ in range(TRIES):
        result = mutator(rng, data, form)
        if result is not None and wanted(*result):
            print(f"fuzz: {mutator.__name__} made {result[1]}")
            return result
    raise AssertionError(f"{mutator.__name__} made no such input in {TRIES} calls")


# Each class of bad input, as (mutator, seed, form, test of the input and its description)
CLASSES = {
    "not UTF-8": (mutate.insert_invalid, SEED.data, "toml", lambda data, text: b"\xff" in data),
    "TOML of 495 brackets": (mutate.deep_toml, SEED.data, "toml", lambda data, text: b"x = " + b"[" * 495 + b"\n" in data),
    "JSON of 991 brackets": (mutate.deep_json, JSON_SEED, "json", lambda data, text: b'"pins": ' + b"[" * 991 + b", " in data),
    "989 negations": (mutate.deep_function, FUNCTION_SEED, "function", lambda data, text: data == b"!" * 989 + FUNCTION_SEED),
    "198 nested brackets": (mutate.deep_function, FUNCTION_SEED, "function", lambda data, text: data == b"(" * 198 + FUNCTION_SEED + b")" * 198),
    "table of a number": (mutate.tree_node, SEED.data, "toml", lambda data, text: data == b'"corner" = 1\n'),
    "empty list": (mutate.tree_node, SEED.data, "toml", lambda data, text: b'"cells" = []' in data),
    "text for a number": (mutate.tree_node, SEED.data, "toml", lambda data, text: b'"vdd" = "x"' in data),
    "list of a list": (mutate.tree_node, SEED.data, "toml", lambda data, text: b'"cells" = [[]]' in data),
    "JSON object": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"pins": {}' in data),
    "JSON list": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"pins": []' in data),
    "JSON null": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"pins": null' in data),
    "JSON string": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"pins": "x"' in data),
    "JSON bool": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"pins": true' in data),
    "huge number": (mutate.replace_number, SEED.data, "toml", lambda data, text: b"vdd = 1e99999999999999999999" in data),
    "number past Decimal": (mutate.replace_number, SEED.data, "toml", lambda data, text: b"vdd = 1e1000000" in data),
    "tiny number": (mutate.replace_number, SEED.data, "toml", lambda data, text: b"vdd = 1e-1000030" in data),
    "nan": (mutate.tree_node, SEED.data, "toml", lambda data, text: b'"vdd" = nan' in data),
    "inf": (mutate.tree_node, SEED.data, "toml", lambda data, text: b'"vdd" = inf' in data),
    "JSON NaN": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"vil": NaN' in data),
    "empty file": (mutate.empty, SEED.data, "toml", lambda data, text: data == b""),
    "falling list": (mutate.tree_node, SEED.data, "toml", lambda data, text: b"[3.0, 2.0, 1.0]" in data),
    "negative list": (mutate.tree_node, SEED.data, "toml", lambda data, text: b"[-1.0, -2.0, -3.0]" in data),
    "falling Liberty index": (mutate.reverse_list, b'index_1 ("1, 2, 3");\n', "liberty", lambda data, text: b'"3, 2, 1"' in data),
    "name with a quote": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"cell": "in\\"v"' in data),
    "key with a newline": (mutate.tree_node, JSON_SEED, "json", lambda data, text: b'"cell\\n": "inv"' in data),
    "name with a newline": (mutate.break_name, SEED.data, "toml", lambda data, text: b"vd\nd = 1.8" in data),
    "truncated": (mutate.truncate, SEED.data, "toml", lambda data, text: data == SEED.data[:12]),
    "line given twice": (mutate.duplicate_line, SEED.data, "toml", lambda data, text: data.count(b"vdd = 1.8\n") == 2),
}


@pytest.mark.parametrize("name", CLASSES)
def test_each_class_of_bad_input_is_made(name):
    mutator, data, form, wanted = CLASSES[name]
    made(mutator, data, form, wanted)


def test_every_form_has_mutations():
    for form in ("toml", "json", "liberty", "text", "function", "edit"):
        assert mutate.BYTE_MUTATORS[0] in mutators(form)
    with pytest.raises(FuzzError, match="nokit"):
        mutators("nokit")


# Crash keys


def test_the_shorter_input_is_kept_in_either_order():
    def crash_of(data):
        return Crash("stub.read", "KeyError", "x.py:1", "x.py:1", "", "", "input.toml", data, KeyError("vdd"))

    for order in ((b"longer", b"short"), (b"short", b"longer")):
        tally = Tally(None)
        for data in order:
            tally.record(crash_of(data))
        (kept,) = tally.crashes.values()
        print(f"fuzz: {order} keeps {kept.data} of {kept.count}")
        assert kept.data == b"short" and kept.count == 2


def test_the_earlier_of_two_inputs_of_one_length_is_kept():
    tally = Tally(None)
    for data in (b"first", b"other"):
        tally.record(Crash("stub.read", "KeyError", "x.py:1", "x.py:1", "", "", "input.toml", data, KeyError("vdd")))
    assert [crash.data for crash in tally.crashes.values()] == [b"first"]


def ping(depth):
    # Recurse through two functions until the interpreter stops it
    return pong(depth + 1)


def pong(depth):
    return ping(depth + 1)


def through_one_more_frame(depth):
    return ping(depth)


def caught(start):
    """Return the key and the deepest frame of the recursion that start begins."""
    try:
        start(0)
    except RecursionError as error:
        frames = _frames(error)
        return place(raised_at(frames, recursion=True)), place(frames[-1])
    raise AssertionError("no recursion error")


def test_a_recursion_is_keyed_by_its_entry_wherever_it_stops():
    direct, shifted = caught(ping), caught(through_one_more_frame)
    print(f"fuzz: recursion keyed at {direct[0]} and {shifted[0]}, stopped at {direct[1]} and {shifted[1]}")
    assert direct[1] != shifted[1]
    assert direct[0] == shifted[0] == f"tests/test_fuzz.py:{ping.__code__.co_firstlineno + 2}"


# The readers of the product


@pytest.mark.parametrize(
    "name",
    [pytest.param(reader.name, marks=pytest.mark.kit) if reader.name == "liberty.read_header" else reader.name for reader in catalogue()],
)
def test_each_reader_accepts_its_real_inputs(tmp_path, name):
    config = {path.name: path.read_bytes() for path in (ROOT / "config").iterdir()}
    (reader,) = select(catalogue(), [name])
    case = prepare(reader, ROOT, tmp_path / name)
    print(f"fuzz: {name} reads {', '.join(seed.path for seed in case.seeds)}")
    baseline(reader, case, tmp_path / name)
    assert {path.name: path.read_bytes() for path in (ROOT / "config").iterdir()} == config
