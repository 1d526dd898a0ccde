# Committed schematics against their generators

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
GENERATORS = {
    "scripts/gen_core.py": ["kg_pnp_array", "kg_core_res", "kg_error_amp"],
    "scripts/gen_output.py": ["kg_startup", "kg_buffer"],
}


@pytest.mark.parametrize("generator", sorted(GENERATORS))
def test_committed_schematics_are_the_generated_ones(generator, tmp_path):
    subprocess.run([sys.executable, str(ROOT / generator), str(tmp_path)], check=True,
                   capture_output=True, text=True)
    for cell in GENERATORS[generator]:
        for suffix in (".sch", ".sym"):
            built = (tmp_path / f"{cell}{suffix}").read_text()
            committed = (ROOT / "xschem" / f"{cell}{suffix}").read_text()
            assert built == committed, f"xschem/{cell}{suffix} differs from what {generator} writes"
