# Dividers: pass flags were never computed

## What failed

The first run of the dividers testbench printed no `ratio_ok` or `half_ok`, and the log showed `No such file or directory` for `0.3` and `0.1`.

## Cause

In an ngspice `.control` block a `<` or `>` in a `let` line is read as a file redirection, so the comparison was cut off and the flag was never assigned.

## Fix

The comparisons are written with the `lt` and `gt` operators.
