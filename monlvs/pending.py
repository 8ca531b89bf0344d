"""Open rows of signoff/pending"""

from pathlib import Path


def open_rows(path, configuration="monlvs"):
    """Names of the rows that the pending list holds open as CONFIGURATION:spec:ROW."""
    rows = set()
    prefix = f"{configuration}:spec:"
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise ValueError(f"{path}, line {number}: a key without its reason")
        if fields[0].startswith(prefix):
            rows.add(fields[0][len(prefix):])
    return rows
