The flow under a parallel make
==============================

**Seen.** When ``make test`` first built the tests, the core and the controller side by side
(``make -j 3``), the stock OpenROAD flow stopped at once: "No rule to make target
.../2_1_floorplan.sdc, needed by .../2_floorplan.sdc".

**Cause.** ``flow/run_flow.sh`` calls the flow's own make, which inherited the caller's job server
through MAKEFLAGS and ran its steps in parallel, which that makefile does not support.

**Fix.** The script unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, so the flow
runs serially whatever calls it. ``make -j 3 flow core pytest`` then built the controller with the
same figures (setup slack 9.39 ns, hold slack 0.10 ns, no violations).
