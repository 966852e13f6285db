"""What make reruns after an edit"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from unfurl_margins.cells.catalogue import Project
from unfurl_margins.tran.bench import arcs

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = Path(__file__).resolve().parent / "cases" / "make_rules" / "sample.toml"
LIVE_SAMPLE = ROOT / "config" / "sample.toml"
PROJECT_PARTS = ["Makefile", "config", "decks", "src", "netlists", "pyproject.toml"]
JOBS_FILE = "build/sample.mk"
STAGES = ("dc", "assemble", "holdout", "squarelaw", "tran", "cap")

OWN = "tt_025C_1v80/inv_svt_r2"
HD = "tt_025C_1v80/sky130_fd_sc_hd__inv_2"
HV = "tt_025C_5v00/inv_hv_r2"
EVERY_JOB = {OWN, HD, HV}

# Only own cells have a square-law estimate
OWN_JOBS = {OWN, HV}

# A small stand-in for the kit tree, read by make and never by a deck
HD_FOLDER = "libs.ref/sky130_fd_sc_hd"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"
FAKE_KIT = {
    MODEL_LIBRARY: (
        "* Stand-in model library for the make rules tests\n"
        ".lib tt\n.include \"corners/tt.spice\"\n.include \"shared.spice\"\n.endl tt\n\n"
        ".lib ss\n.include \"corners/ss.spice\"\n.include \"shared.spice\"\n.endl ss\n"
    ),
    "libs.tech/combined/corners/tt.spice": "* tt parameters\n",
    "libs.tech/combined/corners/ss.spice": "* ss parameters\n",
    "libs.tech/combined/shared.spice": "* models of every process\n",
    f"{HD_FOLDER}/spice/sky130_fd_sc_hd.spice": ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\n.ends\n",
    f"{HD_FOLDER}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib": "library (sky130_fd_sc_hd__tt_025C_1v80) {\n}\n",
    f"{HD_FOLDER}/lef/sky130_fd_sc_hd.lef": "MACRO sky130_fd_sc_hd__inv_2\nEND sky130_fd_sc_hd__inv_2\n",
}


class Copy:
    """A copy of the project's make inputs under tmp_path."""

    def __init__(self, tmp_path, fake_kit, sample=SAMPLE):
        self.root = tmp_path / "project"
        self.kit = tmp_path / "pdk" if fake_kit else None
        self.ngspice = None
        self.ngspice_library = None
        self.root.mkdir()
        for part in PROJECT_PARTS:
            source = ROOT / part
            if source.is_dir():
                shutil.copytree(source, self.root / part, ignore=shutil.ignore_patterns("__pycache__"))
            else:
                shutil.copy(source, self.root / part)

        # List the given sample's jobs in place of the live sample
        shutil.copy(sample, self.root / "config" / "sample.toml")

        # Write the fake kit
        if self.kit:
            for name, text in FAKE_KIT.items():
                path = self.kit / "sky130A" / name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)

    def make(self, *arguments):
        """Run make in the copy with the test's interpreter and no venv step."""
        command = ["make", *arguments, f"PYTHON={sys.executable}", "INSTALLED="]
        if self.kit:
            command.append(f"PDK_ROOT={self.kit}")
        if self.ngspice:
            command.append(f"NGSPICE={self.ngspice}")
        if self.ngspice_library:
            command.append(f"NGSPICE_LIBRARY={self.ngspice_library}")
        environment = dict(os.environ, PYTHONPATH=str(self.root / "src"))
        completed = subprocess.run(
            command, cwd=self.root, capture_output=True, text=True, env=environment, timeout=300
        )
        assert completed.returncode == 0, f"{' '.join(command)} failed:\n{completed.stdout}\n{completed.stderr}"
        return completed.stdout

    def settle(self):
        """Make every target look up to date and older than any later edit."""
        now = time.time()

        # Age the inputs
        folders = [self.root, self.kit] if self.kit else [self.root]
        for folder in folders:
            for path in folder.rglob("*"):
                os.utime(path, (now - 1000, now - 1000))

        # Write the rules
        self.make(JOBS_FILE)
        rules = (self.root / JOBS_FILE).read_text()
        jobs = re.search(r"^JOBS := (.*)$", rules, re.MULTILINE).group(1).split()
        libraries = re.search(r"^LIBRARIES := (.*)$", rules, re.MULTILINE).group(1).split()
        assert set(jobs) == EVERY_JOB

        # Fake the outputs in the order that make writes them
        estimates = re.search(r"^ESTIMATES := (.*)$", rules, re.MULTILINE).group(1).split()
        assert set(estimates) == {f"build/runs/{job}/squarelaw.json" for job in OWN_JOBS}
        arcs = [f"build/runs/{job}/tran_A_Y.json" for job in jobs] + [f"build/runs/{job}/cap.json" for job in jobs]
        for age, targets in (
            (900, [f"build/runs/{job}/dc.json" for job in jobs] + estimates + arcs),
            (800, [f"build/cells/{job}.lib" for job in jobs]),
            (700, [f"build/runs/{job}/holdout.json" for job in jobs]),
            (600, libraries),
        ):
            for target in targets:
                path = self.root / target
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("")
                os.utime(path, (now - age, now - age))

    def planned(self):
        """Return the jobs of each stage that `make -n all` would run."""
        started = time.perf_counter()
        output = self.make("-n", "all")
        seconds = time.perf_counter() - started
        plan = {stage: set() for stage in STAGES}
        plan["arcs"] = set()
        plan["rules"] = False
        for line in output.splitlines():
            words = line.split()
            if "unfurl_margins.cli" not in words:
                continue
            command = words[words.index("unfurl_margins.cli") + 1 :]
            if command[0] in STAGES:
                plan[command[0]].add(command[1])
                if command[0] == "tran":
                    plan["arcs"].add(tuple(command[1:4]))
            elif command[0] == "rules":
                plan["rules"] = True
        shown = ", ".join(f"{stage} {len(plan[stage])}" for stage in STAGES)
        print(f"make rules: make -n all took {seconds:.2f} s and plans {shown}, rules {plan['rules']}")
        return plan

    def edit(self, relative, old, new):
        """Replace one piece of a file's text, in the fake kit for a path under libs.*."""
        path = self.kit / "sky130A" / relative if relative.startswith("libs.") else self.root / relative
        text = path.read_text()
        changed, count = re.subn(old, new, text, count=1)
        assert count == 1, f"{path}: no {old!r} to edit"
        path.write_text(changed)
        print(f"make rules: edited {relative}")


def settled(tmp_path, fake_kit=True):
    """Return a settled copy, checking that make plans no job."""
    copy = Copy(tmp_path, fake_kit)
    copy.settle()
    plan = copy.planned()
    assert not any(plan[stage] for stage in STAGES), f"a settled copy still plans {plan}"
    return copy


def check_plan(plan, dc, assemble, holdout, squarelaw, tran, cap):
    expected = {"dc": dc, "assemble": assemble, "holdout": holdout, "squarelaw": squarelaw, "tran": tran, "cap": cap}
    for stage, jobs in expected.items():
        assert plan[stage] == jobs, f"{stage} runs {sorted(plan[stage])}, expected {sorted(jobs)}"


# Edits and what make must rerun: dc, assemble, holdout, squarelaw, tran and cap jobs, and whether it rewrites build/sample.mk
NOTHING = set()
EDITS = [
    # The corner case of issue 9 uses the installed kit, as a user's make does
    pytest.param(False, "config/corners.toml", r"(\[corner\.tt_025C_1v80\][^\[]*?)temp = 25\b", r"\1temp = 85",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, True, id="corner temperature"),
    pytest.param(True, "config/cells.toml", r"w = 0\.65", "w = 0.70",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, True, id="catalogue"),
    pytest.param(True, "src/unfurl_margins/dc/extract.py", r"\Z", "\n# An edit of the method\n",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, True, id="method"),
    pytest.param(True, "decks/dc.sp", r"\.end\s*\Z", "* An edit of the deck\n.end\n",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, False, id="deck template"),
    pytest.param(True, "netlists/inv_svt_r2.sp", r"w=0\.65", "w=0.70",
                 {OWN}, {OWN}, {OWN}, {OWN}, {OWN}, {OWN}, False, id="own netlist"),
    pytest.param(True, f"{HD_FOLDER}/spice/sky130_fd_sc_hd.spice", r"\.ends", "* An edit of the hd netlist\n.ends",
                 {HD}, {HD}, {HD}, NOTHING, {HD}, {HD}, False, id="hd netlist"),
    # Both corners of the sample use the tt process and the tt_025C_1v80 header
    pytest.param(True, MODEL_LIBRARY, r"\Z", "* An edit of the models\n",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, True, id="model library"),
    pytest.param(True, "libs.tech/combined/corners/tt.spice", r"\Z", "* An edit of the models\n",
                 EVERY_JOB, EVERY_JOB, EVERY_JOB, OWN_JOBS, EVERY_JOB, EVERY_JOB, True, id="tt models"),
    pytest.param(True, "libs.tech/combined/corners/ss.spice", r"\Z", "* An edit of the ss models\n",
                 NOTHING, NOTHING, NOTHING, NOTHING, NOTHING, NOTHING, False, id="ss models"),
    pytest.param(True, f"{HD_FOLDER}/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", r"\}", "  comment : \"edited\" ;\n}",
                 NOTHING, EVERY_JOB, EVERY_JOB, NOTHING, EVERY_JOB, EVERY_JOB, False, id="kit header"),
    # Grids are read by the transient arcs alone
    pytest.param(True, "config/grids.toml", r"\Z", "# An edit of the grids\n",
                 NOTHING, EVERY_JOB, EVERY_JOB, NOTHING, EVERY_JOB, NOTHING, False, id="grids"),
    pytest.param(True, f"{HD_FOLDER}/lef/sky130_fd_sc_hd.lef", r"\Z", "END LIBRARY\n",
                 NOTHING, {HD}, {HD}, NOTHING, NOTHING, NOTHING, False, id="hd LEF"),
]


@pytest.mark.parametrize("fake_kit, relative, old, new, dc, assemble, holdout, squarelaw, tran, cap, rules", EDITS)
def test_edit_reruns_what_reads_it(tmp_path, fake_kit, relative, old, new, dc, assemble, holdout, squarelaw, tran, cap, rules):
    copy = settled(tmp_path, fake_kit=fake_kit)
    copy.edit(relative, old, new)
    plan = copy.planned()
    check_plan(plan, dc, assemble, holdout, squarelaw, tran, cap)
    assert plan["rules"] is rules, f"make {'did not rewrite' if rules else 'rewrote'} build/sample.mk"


# Stand in for ngspice and for libngspice, which only the bench loads
@pytest.mark.parametrize(
    "attribute, name, squarelaw, cap",
    [("ngspice", "ngspice", OWN_JOBS, EVERY_JOB), ("ngspice_library", "libngspice.so.0", NOTHING, NOTHING)],
)
def test_new_ngspice_reruns_the_runs_that_use_it(tmp_path, attribute, name, squarelaw, cap):
    copy = Copy(tmp_path, fake_kit=True)
    stand_in = copy.root / "build" / name
    setattr(copy, attribute, stand_in)
    stand_in.parent.mkdir(parents=True)
    stand_in.write_text("")
    copy.settle()
    assert not copy.planned()["dc"]

    # Install it afresh
    stand_in.write_text("a newer build\n")
    print(f"make rules: replaced the stand-in {name}")
    check_plan(copy.planned(), EVERY_JOB, EVERY_JOB, EVERY_JOB, squarelaw, EVERY_JOB, cap)


# Rules of the live sample


@pytest.mark.kit
def test_rules_of_the_live_sample_plan_every_arc_of_every_cell(tmp_path):
    project = Project.load(ROOT)
    sample = project.sample(LIVE_SAMPLE)
    jobs = [f"{corner.name}/{cell.name}" for corner, cell in sample]
    expected_arcs = {(f"{corner.name}/{cell.name}", pin, output) for corner, cell in sample for pin, output in arcs(cell)}
    own_jobs = {f"{corner.name}/{cell.name}" for corner, cell in sample if cell.is_own}
    print(f"make rules: the live sample lists {len(jobs)} jobs with {len(expected_arcs)} arcs")
    assert jobs, f"{LIVE_SAMPLE} lists no job"

    # Write the rules of the live sample with the installed kit
    copy = Copy(tmp_path, fake_kit=False, sample=LIVE_SAMPLE)
    copy.make(JOBS_FILE)
    rules = (copy.root / JOBS_FILE).read_text()
    assert re.search(r"^JOBS := (.*)$", rules, re.MULTILINE).group(1).split() == jobs

    # Plan every stage of every job on an empty build
    plan = copy.planned()
    check_plan(plan, set(jobs), set(jobs), set(jobs), own_jobs, set(jobs), set(jobs))
    assert plan["arcs"] == expected_arcs
