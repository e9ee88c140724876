# Unmet figures

The one list of figures not yet met. CI prints it; no release is cut while it
holds a row. Each row: the figure, its limit, what was measured, and why.

| figure | limit | measured | note |
|---|---|---|---|
