"""The worst-case training time and the step time-outs, read from the tables of the training guide."""
import re
from pathlib import Path

GUIDE = Path(__file__).resolve().parents[2] / "doc" / "training.rst"

# Cycles of clk500 that a window of 128 and of 64 words takes with its hand-over to the next
LONG_WINDOW = 146
SHORT_WINDOW = 82
CLK500_NS = 2.0

# Step numbers as the status register gives them, step 1b reading 8
STEP_NUMBERS = {"0": 0, "1": 1, "1b": 8, "2": 2, "3": 3, "4": 4, "5": 5, "6": 6, "7": 7}

WORST_HEADER = ["Step", "Windows of 128 words", "Windows of 64 words", "Walk cycles", "Control cycles", "Cycles",
                "Time (us)"]
LIMIT_HEADER = ["Step", "Worst case (cycles)", "Time-out (cycles)"]


def list_tables(text):
    """Every list-table of an RST text, each a list of rows of cell texts."""
    tables = []
    for block in re.split(r"^\.\. list-table::.*$", text, flags=re.MULTILINE)[1:]:
        rows = []
        for line in block.splitlines():
            if line.startswith("   * - "):
                rows.append([line[len("   * - "):].strip()])
            elif line.startswith("     - ") and rows:
                rows[-1].append(line[len("     - "):].strip())
            elif line.startswith("       ") and rows:
                rows[-1][-1] = (rows[-1][-1] + " " + line.strip()).strip()
            elif line.strip() and not line.startswith("   :") and not line.startswith("   "):
                break
        tables.append(rows)
    return tables


def table(header, path=GUIDE):
    """The rows below the header of the guide's table that has it; raise if there is not exactly one."""
    found = [rows for rows in list_tables(Path(path).read_text()) if rows and rows[0] == header]
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} tables headed {header}")
    return found[0][1:]


def number(text):
    """A cell's number; an empty cell reads 0."""
    text = text.strip()
    if not text:
        return 0
    return float(text) if "." in text else int(text)


def worst_case(path=GUIDE):
    """The worst-case rows: name, 128-word windows, 64-word windows, walk cycles, control cycles, cycles and time
    (us)."""
    rows = []
    for cells in table(WORST_HEADER, path):
        if len(cells) != len(WORST_HEADER):
            raise ValueError(f"a worst-case row of {path} has {len(cells)} cells: {cells}")
        rows.append((cells[0], *[number(cell) for cell in cells[1:]]))
    return rows


def step_of(name):
    """The step number that a worst-case row names, or None for the total."""
    key = name.split(",")[0].strip()
    return STEP_NUMBERS.get(key)


def worst_by_step(path=GUIDE):
    """Each step's worst case in cycles, summed over its rows."""
    worst = {}
    for name, _, _, _, _, cycles, _ in worst_case(path):
        step = step_of(name)
        if step is not None:
            worst[step] = worst.get(step, 0) + cycles
    return worst


def step_limits(path=GUIDE):
    """Each step's time-out in cycles, from the time-out table."""
    limits = {}
    for cells in table(LIMIT_HEADER, path):
        if len(cells) != len(LIMIT_HEADER) or cells[0] not in STEP_NUMBERS:
            raise ValueError(f"a time-out row of {path} reads {cells}")
        limits[STEP_NUMBERS[cells[0]]] = int(cells[2])
    if set(limits) != set(STEP_NUMBERS.values()):
        raise ValueError(f"the time-out table of {path} names steps {sorted(limits)}")
    return limits


def step_worst_cases(path=GUIDE):
    """Each step's worst case in cycles, from the time-out table."""
    return {STEP_NUMBERS[cells[0]]: int(cells[1]) for cells in table(LIMIT_HEADER, path)}
