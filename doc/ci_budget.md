# CI budget

CI must end within 60 minutes on a two-core machine. We time each stage of `.ci/run` in a fresh clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, on the design machine (IHP SG13G2 kit, ngspice 45, signoff 1.6c). The stages ran one after another in this order:

    taskset -c 0,1 python3 -m pip install -q -e ".[test]"
    taskset -c 0,1 make netlists layout
    taskset -c 0,1 make test
    taskset -c 0,1 make signoff-input_pair
    taskset -c 0,1 make signoff-sc_integrator

| stage | budget | measured |
|---|---|---|
| install | 3 min | 11.0 s |
| tables, netlists, layouts | 4 min | 2.0 s (no tables yet) |
| pytest | 5 min | 36.8 s |
| signoff input_pair (drc, lvs, pex, four testbenches at nine corners, the gain also at 1.08 V and 1.32 V, 40 mismatch samples, one fault) | 6 min | 64.4 s |
| signoff sc_integrator (nothing built yet, every row pending) | 30 min | 1.4 s |
| total | 48 min, 12 min reserve | 116 s |

A whole `bash .ci/run` under `taskset -c 0,1` in a fresh clone with an empty HOME took 2 min 10 s of wall-clock time and at most 0.4 GB of memory (`/usr/bin/time -v`), at commit 7a4bf8f. The stage figures are from commit fda74fb.

The install figure is low because the machine already held numpy, scipy, Jinja2 and gdstk in its pip cache and site-packages. On a machine without them pip downloads and builds their wheels, which we have not timed. The kit and signoff are on the design machines. `.ci/run` installs ngspice, KLayout, Magic or Netgen from Debian only where one is missing, which we have not timed.

Nothing of the integrator runs yet, so its 30 minute line is still unproven. The first extracted transient of sc_integrator must be timed as soon as it exists, against the budget of 50 s on one core.
