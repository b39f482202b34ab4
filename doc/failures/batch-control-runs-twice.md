# ngspice batch mode ran the transient twice

A deck with a `.control` block that calls `run`, started with `ngspice -b`, simulates the circuit once for the control block and once more for batch mode. The second pass re-evaluates `.meas ... param=` results and prints them as failed, and d_cosim refuses the second pass ("This VVP simulation has already run and can not be reused"), so the logic saw no ports.

Fix: every deck whose `.control` block runs the simulation ends that block with `quit`.
