"""Helpers shared by the tests: paths, running the program and the flow scripts."""
import os, subprocess, tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
RUDET = os.path.join(BUILD, "rudet")

def run(cmd, env=None, check=False, cwd=ROOT):
    e = dict(os.environ)
    if env:
        e.update(env)
    r = subprocess.run(cmd, cwd=cwd, env=e, capture_output=True, text=True)
    if check and r.returncode != 0:
        raise AssertionError(f"{cmd} exited {r.returncode}: {r.stdout[-2000:]} {r.stderr[-2000:]}")
    return r

def cells():
    out = run([RUDET, "list"], check=True).stdout
    return [line.split("\t")[0] for line in out.splitlines() if line.strip()]

def tmpdir(tag):
    os.makedirs(os.path.join(BUILD, "tmp"), exist_ok=True)
    return tempfile.mkdtemp(prefix=tag + "_", dir=os.path.join(BUILD, "tmp"))

def flow(script, *args):
    return run(["bash", os.path.join(ROOT, "flow", script), *args])

def count(path, key):
    with open(path) as f:
        for line in f:
            if line.startswith(key + " "):
                return int(line.split()[1])
    raise AssertionError(f"no {key} in {path}")
