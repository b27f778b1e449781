import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

DIGEST = """
import hashlib, sys
sys.path.insert(0, "layout")
import arms
digest = hashlib.sha256()
for name in sorted(arms.ARMS):
    cell = arms.draw_arm(name, arms.ARMS[name], arms.Kit())
    shapes = sorted((p.layer, p.datatype, p.points.round(4).tobytes()) for p in cell.polygons)
    shapes += sorted((r.cell_name, r.origin[0], r.origin[1], r.rotation) for r in cell.references)
    shapes += sorted((l.text, l.layer, l.origin[0], l.origin[1]) for l in cell.labels)
    digest.update(repr(shapes).encode())
print(digest.hexdigest())
"""


def test_arms_drawn_alike_under_any_hash_seed():
    digests = set()
    for seed in ("1", "2", "3"):
        run = subprocess.run([sys.executable, "-c", DIGEST], cwd=ROOT, env=dict(os.environ, PYTHONHASHSEED=seed),
                             capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        digests.add(run.stdout)
    assert len(digests) == 1
