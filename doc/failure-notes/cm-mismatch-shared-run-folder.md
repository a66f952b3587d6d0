# Settle runs of the common-mode pilot erased by startup

The first common-mode pilot ran `settle` and then `startup` at ss, 0.95 V, 0 C with four seeds into one run folder
per corner. The record step then found no settle run.

Cause: every `signoff sim` empties its `--out` folder before it starts, so the startup run removed the settle runs
that had just finished.

Fix: each bench gets its own folder under the target's (`build/sweeps/cm-mismatch/BENCH/CORNER`), and the record
reads them from there.
