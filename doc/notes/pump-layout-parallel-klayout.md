# Pump layout: two KLayout runs at once

## What failed

In the first full sign-off run with the drawn op-amps, the replica-finger fault's build (make gds) stopped with a FileNotFoundError for bondpad_code_pre.py in the temporary folder, raised in the kit's PCell library, while the other fault's build ran at the same time. On loading, the library writes each preprocessed PCell module into the temporary folder under a fixed name and deletes it afterwards, so one run can delete a file that another is still reading. Twelve rounds of three KLayout runs started together failed twice.

## Fix

make gds and make layout-plot give each KLayout run its own temporary folder (TMPDIR from mktemp -d) and remove it afterwards. The same twelve rounds then ran clean.
