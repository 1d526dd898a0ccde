# Committed schematics against the core generator

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
GENERATOR = "scripts/gen_core.py"
GENERATED = ["kg_pnp_array", "kg_core_res"]


def test_committed_core_schematics_are_the_generated_ones(tmp_path):
    print(f"running {GENERATOR}")
    subprocess.run([sys.executable, str(ROOT / GENERATOR), str(tmp_path)], check=True,
                   capture_output=True, text=True)
    for cell in GENERATED:
        for suffix in (".sch", ".sym"):
            print(f"comparing xschem/{cell}{suffix}")
            built = (tmp_path / f"{cell}{suffix}").read_text()
            committed = (ROOT / "xschem" / f"{cell}{suffix}").read_text()
            assert built == committed, f"xschem/{cell}{suffix} differs from what {GENERATOR} writes"


def test_only_generated_cells_say_they_are_generated():
    # check every other xschem file, because those are drawn by hand
    for path in sorted((ROOT / "xschem").iterdir()):
        if path.stem in GENERATED:
            continue
        print(f"checking {path.name}")
        text = path.read_text().lower()
        assert "generated" not in text, f"xschem/{path.name} says it is generated"
