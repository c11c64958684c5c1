import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)


def inline(path):
    """The file with its project includes expanded, as signoff does for plain decks."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            target = match.group(1).strip("\"'").replace("$ROOT", str(ROOT))
            lines.extend(inline(target if os.path.isabs(target) else ROOT / target))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines
