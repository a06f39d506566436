"""Shared helpers of the measurement tests: the tools on the path, ngspice-like files, the commands."""

import os
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")  # one core, here and in the commands run
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOLS = os.path.join(ROOT, "tools")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, TOOLS)


def write_wrdata(path, scale_name, scale, columns):
    """Write a file as ngspice 45 does with wr_singlescale and wr_vecnames (complex: the name twice)."""
    names, data = [scale_name], [np.asarray(scale, float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    table = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + " \n")
        for row in table:
            handle.write("".join(f" {x: .8e}" for x in row) + " \n")
    return str(path)


def run_tool(name, *args, env=None):
    """Run tools/NAME.py from the project root; (exit code, figures, stderr)."""
    done = subprocess.run([sys.executable, os.path.join("tools", f"{name}.py"), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key.strip()] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture
def tool():
    return run_tool
