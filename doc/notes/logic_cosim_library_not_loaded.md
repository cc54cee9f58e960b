# Missing d_cosim library does not stop plain ngspice

When the path in the d_cosim model could not be opened (a literal `$ROOT` in a plain ngspice run), ngspice printed "d_cosim failed to load simulation binary" and carried on, with every logic output held at 0 and an exit status of 0. A run can therefore look valid while the logic is absent. The logic test fails on that message and on a port count mismatch reported by d_cosim. `signoff sim` reports the same message as a failed run, so the benches are covered by it.
