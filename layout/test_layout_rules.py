#!/usr/bin/env python3
"""Layout rule script tests"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "build", "layout", "rule_cases")
RULES = ["lu_b", "m1_e", "m1_f", "mn_e", "mn_f", "tm2_b"]
PY = os.environ.get("PYTHON_EXE", sys.executable)

# case: (exit status, the rule that must fire, figures and their checks)
# A broken rule must fire alone, and a missing or unreadable GDS must exit 2 with no figure.
EXPECTED = {
    "clean": (0, None, {"lu_b_max_um": lambda v: 19.0 < v < 20.0, "m1_e_min_space_um": lambda v: abs(v - 0.22) < 1e-6,
                        "mn_e_min_space_um": lambda v: abs(v - 0.24) < 1e-6, "m1_f_min_space_um": lambda v: abs(v - 0.6) < 1e-6,
                        "tm2_b_min_space_um": lambda v: abs(v - 5.0) < 1e-6}),
    "lu_b_far": (1, "lu_b", {"lu_b_max_um": lambda v: abs(v - 21.0) < 0.02}),
    "lu_b_partly_far": (1, "lu_b", {"lu_b_max_um": lambda v: abs(v - 25.16) < 0.02}),
    "lu_b_no_tie": (1, "lu_b", {}),
    "lu_b_tie_in_nwell": (1, "lu_b", {}),
    "m1_e": (1, "m1_e", {"m1_e_min_space_um": lambda v: abs(v - 0.20) < 1e-6}),
    "m1_f": (1, "m1_f", {"m1_f_min_space_um": lambda v: abs(v - 0.40) < 1e-6}),
    "mn_e": (1, "mn_e", {"mn_e_min_space_um": lambda v: abs(v - 0.22) < 1e-6}),
    "mn_f": (1, "mn_f", {"mn_f_min_space_um": lambda v: abs(v - 0.40) < 1e-6}),
    "tm2_b": (1, "tm2_b", {"tm2_b_min_space_um": lambda v: abs(v - 4.0) < 1e-6}),
    "missing": (2, None, {}),
    "unreadable": (2, None, {}),
}


def run(case):
    path = os.path.join(CASES, case + ".gds")
    done = subprocess.run([PY, os.path.join(ROOT, "scripts", "layout_rules.py"), path],
                          capture_output=True, text=True)
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-0-9.eE+]+)$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout + done.stderr


def check(case):
    status, rule, wanted = EXPECTED[case]
    rc, figures, text = run(case)
    problems = []
    if rc != status:
        problems.append(f"exit status {rc}, expected {status}")
    if status == 2 and figures:
        problems.append("printed figures for a layout it could not read")
    if status in (0, 1):
        for name in RULES:
            key = f"{name}_violations"
            if key not in figures:
                problems.append(f"no {key}")
            elif (figures[key] > 0) != (name == rule):
                problems.append(f"{key} = {figures[key]:g}")
    for key, ok in wanted.items():
        if key not in figures:
            problems.append(f"no {key}")
        elif not ok(figures[key]):
            problems.append(f"{key} = {figures[key]:g}")
    return problems, text


def main():
    # Build the cases
    print(f"test_layout_rules: building the cases in {CASES}", flush=True)
    made = subprocess.run([PY, os.path.join(ROOT, "tests", "cases", "layout", "make_cases.py"), CASES],
                          capture_output=True, text=True)
    if made.returncode:
        print(made.stdout + made.stderr)
        print("0 passed, 1 failed (the cases were not built)")
        return 1
    if os.path.exists(os.path.join(CASES, "missing.gds")):
        os.remove(os.path.join(CASES, "missing.gds"))

    # Run the rule script on each case
    passed = failed = 0
    for case in EXPECTED:
        problems, text = check(case)
        if problems:
            failed += 1
            print(f"FAIL {case}: {'; '.join(problems)}\n" + "".join("    " + line + "\n" for line in text.splitlines()))
        else:
            passed += 1
            print(f"pass {case}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
