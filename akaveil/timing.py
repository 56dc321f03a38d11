"""Read timing, taken from the sequencer's parameter defaults"""

import re
from pathlib import Path

SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "akaveil_sequencer.sv"
PARAMETERS = ("WAKE_CYCLES", "PRE_CYCLES", "EVAL_CYCLES")

# Bench clock and the time at which start is raised
CLOCK_NS = 100.0
START_NS = 300.0


def sequencer_defaults(path=SEQUENCER) -> dict[str, int]:
    """WAKE_CYCLES, PRE_CYCLES and EVAL_CYCLES as the sequencer's RTL sets them."""
    text = Path(path).read_text()
    found = {}
    for name in PARAMETERS:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise ValueError(f"{path}: no default for {name}")
        found[name] = int(match[1])
    return found


def row_cycles(parameters: dict[str, int]) -> int:
    """Cycles of one row: precharge, evaluation, strobe and capture."""
    return parameters["PRE_CYCLES"] + parameters["EVAL_CYCLES"] + 2
