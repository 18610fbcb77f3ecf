# Figures not yet met

The one list. A row names the gate exactly as `build/report.md` and `build/gates.json`
name it, the figure the issue asks for, the measured value and the reason. The test suite
checks each listed gate still fails (a met figure must leave the list) and that every other
gate passes. No release is cut while this list holds a row.

| gate | figure asked | measured | reason |
|---|---|---|---|
