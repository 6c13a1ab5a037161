# Logic bench: exit status under sign-off

`make logic` must fail when a case or the reset test fails, so `bench/logic.py` was made to exit with status 1 after printing its figures. In the clean-clone CI run of 26c7eeb both logic faults then failed the faults check: sign-off reads no figure from a command that exits non-zero, so logic_bench gave no value in the planted copy instead of going from pass to fail, and the check counted it as not caught.

The bench now exits 1 on a failed check only when it runs outside sign-off. Under sign-off it exits 0 after printing `failures`, and the row logic_bench judges that count. A run that cannot finish (no cocotb record, a missing result file) still stops the bench with an error either way.
