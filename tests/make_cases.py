"""Assembly and report test cases"""

# Run from the project root as `.venv/bin/python tests/make_cases.py`. It writes
# the derived assembly cases from the project-written tests/cases/assemble/tt_025C_1v80/
# inv_svt_r2/dc.json and every dc.json and holdout.json under tests/cases/report/.
# The levels are made up for the tests; no simulator produced them. Each file
# carries a generated_by key, which the assembler and the reports ignore.

import copy
import json
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = "tests/make_cases.py"
NGSPICE = "ngspice-45 : Circuit level simulation program"

# Gate rule of the holdout, restated here so the cases don't lean on the code they test
ALLOWED_FRACTION = 0.05
ALLOWED_FLOOR_V = 0.010
STEP_V = 1e-4

# Fitted and held-out levels of each sweep: (side vector, fit, holdout)
REPORT_JOBS = {
    ("tt_025C_1v80", "inv_svt_r2"): {
        "vdd": 1.8,
        "temp": 25.0,
        "core_seconds": (1.52, 3.41),
        "pins": {
            "A": [
                (
                    {},
                    {"vm": 0.842117, "vil": 0.71234, "vih": 0.963482, "vol": 1.2e-05, "voh": 1.799988},
                    {"vm": 0.836617, "vil": 0.70734, "vih": 0.961482},
                )
            ]
        },
    },
    ("tt_025C_1v80", "sky130_fd_sc_hd__inv_2"): {
        "vdd": 1.8,
        "temp": 25.0,
        "core_seconds": (2.87, 4.02),
        "pins": {
            "A": [
                (
                    {},
                    {"vm": 0.861204, "vil": 0.741155, "vih": 0.978263, "vol": 3e-06, "voh": 1.799996},
                    {"vm": 0.859204, "vil": 0.738155, "vih": 0.979263},
                )
            ]
        },
    },
    ("tt_025C_5v00", "inv_hv_r2"): {
        "vdd": 5.0,
        "temp": 25.0,
        "core_seconds": (1.94, 5.66),
        "pins": {
            "A": [
                (
                    {},
                    {"vm": 2.310472, "vil": 1.982615, "vih": 2.620841, "vol": 2.7e-05, "voh": 4.999968},
                    {"vm": 2.305472, "vil": 1.979615, "vih": 2.480841},
                )
            ]
        },
    },
    ("tt_025C_1v80", "a21oi_test"): {
        "vdd": 1.8,
        "temp": 25.0,
        "core_seconds": (6.3, 9.8),
        "pins": {
            "A1": [
                (
                    {"A2": 1, "B1": 0},
                    {"vm": 0.9012, "vil": 0.7805, "vih": 1.0123, "vol": 2e-05, "voh": 1.79998},
                    {"vm": 0.9002, "vil": 0.7795, "vih": 1.0113},
                )
            ],
            "A2": [
                (
                    {"A1": 1, "B1": 0},
                    {"vm": 0.8876, "vil": 0.7689, "vih": 0.9954, "vol": 2e-05, "voh": 1.79998},
                    {"vm": 0.8866, "vil": 0.7679, "vih": 0.9944},
                )
            ],
            "B1": [
                (
                    {"A1": 0, "A2": 0},
                    {"vm": 0.8612, "vil": 0.7401, "vih": 0.9702, "vol": 1e-05, "voh": 1.79999},
                    {"vm": 0.8602, "vil": 0.7391, "vih": 0.9692},
                ),
                (
                    {"A1": 1, "A2": 0},
                    {"vm": 0.7815, "vil": 0.6523, "vih": 0.8914, "vol": 1.5e-05, "voh": 1.79997},
                    {"vm": 0.7805, "vil": 0.6513, "vih": 0.8904},
                ),
            ],
        },
    },
}


def write(path, data):
    """Write one case file and name it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated_by": GENERATOR, **data}, indent=2) + "\n")
    print(f"make_cases: {path.relative_to(CASES.parent.parent)}")


def side_text(side):
    """Print a side vector as the report does, such as `A2=1 B1=0`."""
    return " ".join(f"{name}={level}" for name, level in sorted(side.items()))


def judged(where, figure, fit, holdout):
    """Judge one figure by the gate rule."""
    error = abs(fit - holdout)
    allowed = max(ALLOWED_FRACTION * abs(holdout), ALLOWED_FLOOR_V)
    return {
        "pin": where,
        "figure": figure,
        "fit": fit,
        "holdout": holdout,
        "error_mv": error * 1e3,
        "allowed_mv": allowed * 1e3,
        "passed": error <= allowed,
    }


def report_job(corner, cell, job):
    """Build the dc.json and holdout.json of one made-up job."""
    pins, outputs, items, direct = {}, {}, [], {}
    for pin, sweeps in job["pins"].items():
        # Write each sweep's fitted levels
        vectors = []
        for side, fit, _ in sweeps:
            vector = {"side": side, "output": "Y", "passes": 2, "sense": "inverting", **fit}
            vector["nml"] = fit["vil"] - fit["vol"]
            vector["nmh"] = fit["voh"] - fit["vih"]
            vectors.append(vector)
            output = outputs.setdefault("Y", {"vol": fit["vol"], "voh": fit["voh"]})
            output["vol"] = max(output["vol"], fit["vol"])
            output["voh"] = min(output["voh"], fit["voh"])
        pins[pin] = {
            "vectors": vectors,
            "vil": min(vector["vil"] for vector in vectors),
            "vih": max(vector["vih"] for vector in vectors),
        }

        # Judge each sweep, then the Liberty's least VIL and greatest VIH
        for side, fit, holdout in sweeps:
            where = f"{pin} {side_text(side)}" if side else pin
            items += [judged(where, figure, fit[figure], holdout[figure]) for figure in ("vil", "vih", "vm")]
        direct[pin] = [{"side": side, **holdout, "sense": "inverting"} for side, _, holdout in sweeps]
        items.append(judged(f"{pin} liberty", "vil", pins[pin]["vil"], min(entry["vil"] for entry in direct[pin])))
        items.append(judged(f"{pin} liberty", "vih", pins[pin]["vih"], max(entry["vih"] for entry in direct[pin])))

    dc = {
        "cell": cell,
        "corner": corner,
        "vdd": job["vdd"],
        "temp": job["temp"],
        "process": corner.split("_")[0],
        "ngspice": NGSPICE,
        "pins": pins,
        "outputs": outputs,
        "core_seconds": job["core_seconds"][0],
        "decks": [],
    }
    holdout = {
        "cell": cell,
        "corner": corner,
        "step_v": STEP_V,
        "holdout": direct,
        "items": items,
        "worst": max(items, key=lambda item: item["error_mv"] / item["allowed_mv"]),
        "passed": all(item["passed"] for item in items),
        "core_seconds": job["core_seconds"][1],
    }
    return dc, holdout


def assembly_cases():
    """Write the broken dc.json cases of the assembler from its inverter case."""
    base = json.loads((CASES / "assemble" / "tt_025C_1v80" / "inv_svt_r2" / "dc.json").read_text())

    # Drop the input, then the output
    case = copy.deepcopy(base)
    case["pins"] = {}
    write(CASES / "assemble" / "no_input" / "dc.json", case)
    case = copy.deepcopy(base)
    case["outputs"] = {}
    write(CASES / "assemble" / "no_output" / "dc.json", case)

    # Move the result to another corner
    case = copy.deepcopy(base)
    case.update(corner="ss_100C_1v60", vdd=1.6, temp=100.0, process="ss")
    write(CASES / "assemble" / "other_corner" / "dc.json", case)

    # Give a level as a word
    case = copy.deepcopy(base)
    case["pins"]["A"]["vil"] = "low"
    write(CASES / "assemble" / "not_a_number" / "dc.json", case)


def main():
    assembly_cases()
    for (corner, cell), job in REPORT_JOBS.items():
        dc, holdout = report_job(corner, cell, job)
        write(CASES / "report" / corner / cell / "dc.json", dc)
        write(CASES / "report" / corner / cell / "holdout.json", holdout)


if __name__ == "__main__":
    main()
