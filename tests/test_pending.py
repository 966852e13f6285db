"""Pending list tests"""

import json

import pytest

from unfurl_margins.pending import PendingError, check_misses, check_pending, gate_of, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_reads():
    print("reading signoff/pending")
    rows = check_pending("signoff/pending")
    assert rows and all(reason for _, _, reason in rows)


def test_unbuilt_and_absent_tables_pass(tmp_path):
    path = write(tmp_path, "# open items\nunbuilt:cell:nand2_hv_r3   not in the catalogue yet\nown-sample:arcs:run   no delay tables yet\n")
    assert [key for _, key, _ in check_pending(path)] == ["unbuilt:cell:nand2_hv_r3", "own-sample:arcs:run"]


def test_a_listed_miss_test_passes(tmp_path):
    path = write(tmp_path, "miss:test:test_derated_inv_2_agrees_with_ngspice_at_30_c   cell_fall 25.08% against 25%\n")
    assert [key for _, key, _ in check_pending(path)] == ["miss:test:test_derated_inv_2_agrees_with_ngspice_at_30_c"]


def test_a_listed_benchmark_miss_passes(tmp_path):
    path = write(tmp_path, "miss:bench:dc_load_ratio   bench over load-only 2.49 against 1.5\n")
    assert [key for _, key, _ in check_pending(path)] == ["miss:bench:dc_load_ratio"]


@pytest.mark.parametrize(
    "key, gate",
    [
        ("hd-sample:reference", "reference"),
        ("hd-sample:reference:sky130_fd_sc_hd__inv_2/tt_025C_1v80", "reference"),
        ("hd-sample:arcs", "arcs"),
        ("own-sample:arcs:inv_svt_r2/tt_025C_1v80/A-Y", "arcs"),
        ("own-sample:holdout:inv_svt_r2", "holdout"),
        ("own-sample:order", "order"),
        ("hd-sample:timed_paths:path1", "timed_paths"),
        ("own-sample:rebuilt", "rebuilt"),
        ("own-sample:rebuilt:samples/tt_025C_1v80/inv_svt_r3.lib", "rebuilt"),
    ],
)
def test_gate_keys_are_refused(tmp_path, key, gate):
    print(f"listing {key}")
    assert gate_of(key) == gate
    with pytest.raises(PendingError, match=gate):
        check_pending(write(tmp_path, f"{key}   measured 7% against 5% allowed\n"))


def test_other_checks_may_be_listed():
    assert gate_of("hd-sample:liberty:sky130_fd_sc_hd__inv_2/tt_025C_1v80/present") is None


@pytest.mark.parametrize(
    "text, message",
    [
        ("own-sample:arcs:run\n", "reason"),
        ("own-sample:arcs:run   too short\n", "three words"),
        ("just_a_name   a reason of words\n", "not a key"),
        ("unbuilt:cell   not in the catalogue\n", "unbuilt:KIND:NAME"),
        ("unbuilt:widget:x   not in the catalogue\n", "unbuilt:KIND:NAME"),
        ("unbuilt:cell:x   not in the catalogue\nunbuilt:cell:x   not in the catalogue\n", "listed already"),
    ],
)
def test_garbled_rows_fail(tmp_path, text, message):
    with pytest.raises(PendingError, match=message):
        check_pending(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="does not exist"):
        read_pending(tmp_path / "absent")


# Miss rows against the built arcs


def write_arc(runs, corner, cell, arc, status):
    pin, output = arc.split("_")
    path = runs / corner / cell / f"tran_{arc}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "cell": cell, "pin": pin, "output": output, "status": status}))
    return path


def test_each_missed_arc_has_its_row_and_each_row_a_missed_arc(tmp_path):
    runs = tmp_path / "runs"
    write_arc(runs, "tt_025C_1v80", "inv_svt_r2", "A_Y", "miss")
    write_arc(runs, "tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A_Y", "pass")
    rows = check_pending(write(tmp_path, "miss:arc:tt_025C_1v80/inv_svt_r2/A_Y   cell_fall misses by 1.5 ps\n"))
    statuses = check_misses(rows, runs)
    print(f"pending: {statuses}")
    assert statuses["miss:arc:tt_025C_1v80/inv_svt_r2/A_Y"][0] == "miss"


@pytest.mark.parametrize(
    "status, text, message",
    [
        ("miss", "", "has no row miss:arc:tt_025C_1v80/inv_svt_r2/A_Y"),
        ("pass", "miss:arc:tt_025C_1v80/inv_svt_r2/A_Y   cell_fall misses by 1.5 ps\n", "passes now, so remove the row"),
        ("pass", "miss:arc:tt_025C_1v80/inv_lvt_r2/A_Y   cell_fall misses by 1.5 ps\n", "can't be judged"),
    ],
)
def test_unlisted_misses_and_stale_rows_fail(tmp_path, status, text, message):
    runs = tmp_path / "runs"
    write_arc(runs, "tt_025C_1v80", "inv_svt_r2", "A_Y", status)
    rows = check_pending(write(tmp_path, text or "unbuilt:cell:x   not in the catalogue\n"))
    with pytest.raises(PendingError, match=message):
        check_misses(rows, runs)


def test_garbled_arc_result_fails(tmp_path):
    path = tmp_path / "runs" / "tt_025C_1v80" / "inv_svt_r2" / "tran_A_Y.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "tt_025C_1v80"')
    with pytest.raises(PendingError, match="not a tran result"):
        check_misses([], tmp_path / "runs")


@pytest.mark.parametrize("key", ["miss:arc", "miss:cell:inv_svt_r2", "miss:arc:a:b"])
def test_garbled_miss_keys_fail(tmp_path, key):
    with pytest.raises(PendingError, match="miss:KIND:NAME"):
        check_pending(write(tmp_path, f"{key}   misses by 1.5 ps\n"))


def test_a_folder_without_arc_results_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    with pytest.raises(PendingError, match="no arc result"):
        check_misses([], tmp_path / "runs")
