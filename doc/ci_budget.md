# CI budget

CI must end within 60 minutes on a two-core machine. We time each stage of `.ci/run` in a fresh clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, on the design machine (IHP SG13G2 kit, ngspice 45, signoff 1.6c). The stages ran one after another in this order:

    taskset -c 0,1 python3 -m pip install -q -e ".[test]"
    taskset -c 0,1 make netlists layout
    taskset -c 0,1 make test
    taskset -c 0,1 make signoff-input_pair
    taskset -c 0,1 make signoff-sc_integrator

| stage | budget | measured |
|---|---|---|
| install | 3 min | 7.1 s |
| tables, netlists, layouts | 4 min | 1.3 s (no tables yet) |
| pytest | 5 min | 4.4 s |
| signoff input_pair (drc, lvs, pex, 27 testbench runs; no faults yet) | 6 min | 17.8 s |
| signoff sc_integrator (nothing built yet, every row pending) | 30 min | 0.9 s |
| total | 48 min, 12 min reserve | 32 s |

A whole `bash .ci/run` under `taskset -c 0,1` in a fresh clone with an empty HOME took 31 s of wall-clock time and at most 0.4 GB of memory (`/usr/bin/time -v`). The figures are from the commit that added the bleed to input_pair.

The install figure is low because the machine already held numpy, scipy, Jinja2 and gdstk in its pip cache and site-packages. On a machine without them pip downloads and builds their wheels, which we have not timed. The kit, ngspice, KLayout, Magic, Netgen and signoff are on the design machines and are not installed by CI.

Nothing of the integrator runs yet, so its 30 minute line is still unproven. The first extracted transient of sc_integrator must be timed as soon as it exists, against the budget of 50 s on one core.
