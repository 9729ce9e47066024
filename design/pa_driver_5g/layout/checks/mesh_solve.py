"""The DC solve of current_density's resistor mesh, in the project's .venv Python (scipy):

    .venv/bin/python design/pa_driver_5g/layout/checks/mesh_solve.py IN.npz OUT.npz

IN holds the edges (a, b, g: a conductance in S between nodes a and b), inject (A into each
node) and ground (the nodes held at 0 V, one a net); OUT gets v, the voltage of every node.
A singular system or a residual above RESIDUAL of the largest injected current exits 1 with
one line on stderr.
"""

import sys
import warnings

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import spsolve

RESIDUAL = 1e-9


def solve(a, b, g, inject, ground):
    n = len(inject)
    rows = np.concatenate([a, b, a, b])
    cols = np.concatenate([a, b, b, a])
    values = np.concatenate([g, g, -g, -g])
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(n, n))
    free = np.ones(n, dtype=bool)
    free[ground] = False
    index = np.flatnonzero(free)
    reduced = matrix[index][:, index].tocsc()
    v = np.zeros(n)
    if len(index):
        v[index] = spsolve(reduced, inject[index])
    if not np.all(np.isfinite(v)):
        raise ArithmeticError("the mesh's system is singular (a net without a grounded node?)")
    residual = (matrix @ v - inject)[index]
    scale = max(float(np.max(np.abs(inject))), 1e-30)
    if len(index) and float(np.max(np.abs(residual))) > RESIDUAL * scale:
        raise ArithmeticError(f"the solve left {float(np.max(np.abs(residual))):.3g} A at a node "
                              f"({RESIDUAL:g} of the largest injected current allowed)")
    return v


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: mesh_solve.py IN.npz OUT.npz\n")
        return 2
    warnings.simplefilter("error")  # scipy warns, and returns NaN, on a singular matrix
    try:
        with np.load(argv[0]) as data:
            v = solve(data["a"], data["b"], data["g"], data["inject"], data["ground"])
        np.savez(argv[1], v=v)
    except (OSError, KeyError, ValueError, ArithmeticError, Warning) as error:
        sys.stderr.write(f"mesh_solve.py: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
