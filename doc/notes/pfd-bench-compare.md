# PFD testbench: comparison in the control block

The first run of the PFD testbench wrote an empty file named `half` into its run folder, kept running for over ten minutes and grew to 1.1 GB before it was stopped.

The cause is that `>` and `<` in an ngspice control block are output and input redirection, not comparisons. The line `let late = late_v > half` sent the output of `let late = late_v` to a file, and every later use of `late` failed. The memory growth came from 2 ps output steps over seven transients kept in memory.

The testbench now compares with `gt` and `lt`, prints on a 10 ps step and runs `destroy all` after each case.
