"""Sign-off record: each gate test that passes on a committed cell records its key
figure here; scripts/signoff.py turns the records of a run into reports/signoff.md
(a row per cell, a column per gate), which CI compares with the committed one.

    from signoff import record
    record(cell, "drc", "0 markers")
"""
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SETRO_TEST_RUN") or ROOT / "run" / "tests").resolve()
RECORDS = RUN / "signoff"


def record(cell, gate, figure):
    """The key figure (short text) of one gate on one committed cell."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    f = RECORDS / f"{cell}.{gate}.json"
    tmp = f.with_suffix(".tmp")
    tmp.write_text(json.dumps({"cell": cell, "gate": gate, "figure": str(figure)}))
    os.replace(tmp, f)
