# Flow: ORFS under a parallel make

CI builds with `make -j4`. The first fresh-clone CI run with the flow stopped at the start of the flow with "No rule to make target .../2_1_floorplan.sdc" (commit 70b9539, 2026-12-22), while the same flow had run through when started on its own. flow/run.sh calls the ORFS Makefile from inside the project's make, so the sub-make inherited the jobserver flags and built ORFS's stages in parallel, which its Makefile does not allow.

flow/run.sh now unsets MAKEFLAGS and MFLAGS before it starts ORFS, which then runs its stages in order and takes its own NUM_CORES for the tools. `make -j4 all` in a fresh clone then built the routed logic and its power report in 1 min 51 s.
