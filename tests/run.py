#!/usr/bin/env python3
"""Test runner: runs every test_* function of tests/test_*.py, side by side (the tests mostly
wait on Magic, KLayout, netgen and ngspice), and ends with 'N passed, N failed'.
Run from the repository root after the views are generated (make check does both).
usage: tests/run.py [-j N] [-k SUBSTRING]"""
import argparse, importlib.util, os, sys, time, traceback
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))

def discover(pattern):
    tests = []
    for name in sorted(os.listdir(HERE)):
        if not (name.startswith("test_") and name.endswith(".py")):
            continue
        spec = importlib.util.spec_from_file_location(name[:-3], os.path.join(HERE, name))
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        for attr in sorted(dir(mod)):
            fn = getattr(mod, attr)
            if attr.startswith("test_") and callable(fn):
                tid = f"{name[:-3]}::{attr}"
                if pattern in tid:
                    tests.append((tid, fn))
    return tests

def run_one(item):
    tid, fn = item
    t0 = time.time()
    try:
        fn()
        return tid, True, "", time.time() - t0
    except Exception:  # an assertion or any error is a failure, never a skip
        return tid, False, traceback.format_exc(limit=3), time.time() - t0

def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)) or 2)
    ap.add_argument("-k", default="")
    args = ap.parse_args()
    tests = discover(args.k)
    if not tests:
        print("no tests found")
        print("0 passed, 1 failed")
        return 1
    passed = failed = 0
    with ThreadPoolExecutor(max_workers=args.j) as ex:
        for tid, ok, err, dt in ex.map(run_one, tests):
            print(f"{'ok  ' if ok else 'FAIL'} {tid} ({dt:.1f} s)", flush=True)
            if ok:
                passed += 1
            else:
                failed += 1
                print("    " + err.replace("\n", "\n    "))
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0

if __name__ == "__main__":
    sys.exit(main())
