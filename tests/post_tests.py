#!/usr/bin/env python3
"""Tests of the bench post scripts on synthetic waveforms"""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "post")
MISSES = os.path.join(CASES, "misses.txt")
PYTHON = sys.executable or "python3"
TIMEOUT = 120
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class Unusable(Exception):
    """A case or list that cannot be read: the run fails."""


def read_expect(path):
    """Command, exit status ('0' or 'fail'), figures {name: (value, tolerance)}, absent names."""
    command, status, figures, absent = None, None, {}, []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "command" and len(words) == 2:
                command = words[1]
            elif words[0] == "status" and len(words) == 2 and words[1] in ("0", "fail"):
                status = words[1]
            elif words[0] == "absent" and len(words) == 2:
                absent.append(words[1])
            elif len(words) == 5 and words[1] == "=" and words[3] == "+-":
                try:
                    figures[words[0]] = (float(words[2]), float(words[4]))
                except ValueError:
                    raise Unusable(f"{path}:{number}: unparsed figure line")
            else:
                raise Unusable(f"{path}:{number}: unparsed line: {line.strip()}")
    if command is None or status is None:
        raise Unusable(f"{path}: no command or no status line")
    return command, status, figures, absent


def read_misses():
    misses = {}
    if not os.path.exists(MISSES):
        return misses
    with open(MISSES) as f:
        for line in f:
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.strip().partition(" ")
                misses[name] = reason.strip()
    return misses


def run_case(name):
    """Problems found with one case, none when it passed"""
    folder = os.path.join(CASES, name)
    command, status, figures, absent = read_expect(os.path.join(folder, "expect.txt"))
    script = os.path.join(ROOT, command)
    if not os.path.exists(script):
        raise Unusable(f"{name}: {command} does not exist")

    # Run the script from the project root on a fresh copy of the inputs, as signoff does
    with tempfile.TemporaryDirectory(prefix="post_test_") as run:
        for entry in os.listdir(folder):
            if entry != "expect.txt":
                shutil.copy(os.path.join(folder, entry), run)
        env = dict(os.environ, SIGNOFF_DIR=run)
        env.pop("SIGNOFF_VDD", None)
        try:
            done = subprocess.run([PYTHON, command], cwd=ROOT, env=env, capture_output=True,
                                  text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            return [f"no exit within {TIMEOUT} s"]

    # Compare the exit status and the figures
    problems = []
    printed = {k: v for k, v in FIGURE.findall(done.stdout)}
    crashed = "Traceback (most recent call last)" in done.stderr
    if status == "fail":
        if done.returncode == 0:
            shown = ", ".join(f"{k} = {v}" for k, v in printed.items())
            problems.append(f"exit 0 where it must fail ({shown or 'no figures'})")
        elif crashed:
            last = done.stderr.strip().splitlines()[-1]
            problems.append(f"exit {done.returncode} by an uncaught exception ({last})")
    elif done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        problems.append(f"exit {done.returncode} ({last})")
    for key, (value, tolerance) in figures.items():
        if key not in printed:
            problems.append(f"no {key}")
            continue
        try:
            got = float(printed[key])
        except ValueError:
            problems.append(f"{key} = {printed[key]} is no number")
            continue
        if not abs(got - value) <= tolerance:
            problems.append(f"{key} = {printed[key]}, expected {value:g} +- {tolerance:g}")
    for key in absent:
        if key in printed:
            problems.append(f"{key} = {printed[key]} printed")
    return problems


def main():
    names = sorted(os.path.relpath(top, CASES) for top, _, files in os.walk(CASES)
                   if "expect.txt" in files)
    if len(sys.argv) > 1:
        names = [n for n in names if any(n.startswith(a) for a in sys.argv[1:])]
    if not names:
        print("post_tests: no cases found under tests/cases/post")
        print("0 passed, 0 failed")
        return 1
    try:
        misses = read_misses()
    except OSError as e:
        print(f"post_tests: {MISSES} unreadable: {e}")
        return 1
    unknown = sorted(set(misses) - set(names))

    # Run each case

    passed = failed = listed = 0
    bad = False
    for name in names:
        try:
            problems = run_case(name)
        except (Unusable, OSError) as e:
            print(f"{name}: FAIL (cannot run: {e})", flush=True)
            failed += 1
            bad = True
            continue
        if not problems and name in misses:
            print(f"{name}: FAIL (passes, but misses.txt lists it: {misses[name]})", flush=True)
            failed += 1
            bad = True
        elif not problems:
            print(f"{name}: pass", flush=True)
            passed += 1
        elif name in misses:
            print(f"{name}: listed miss ({'; '.join(problems)})", flush=True)
            failed += 1
            listed += 1
        else:
            print(f"{name}: FAIL ({'; '.join(problems)})", flush=True)
            failed += 1
            bad = True
    for name in unknown:
        print(f"misses.txt names {name}, which is no case")
        bad = True
    if listed:
        print(f"{listed} of the failures are listed misses (tests/cases/post/misses.txt)")
    print(f"{passed} passed, {failed} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
