# CI budget

CI must end within 60 minutes on a two-core machine. We time each stage of `.ci/run` in a fresh clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, on the design machine (IHP SG13G2 kit, ngspice 45, signoff 1.6c). The stages ran one after another in this order:

    taskset -c 0,1 python3 -m pip install -q -e ".[test]"
    taskset -c 0,1 make tables
    taskset -c 0,1 make -B netlists layout
    taskset -c 0,1 python3 -m pytest -q
    taskset -c 0,1 make proof-bias
    taskset -c 0,1 make proof-gbw
    taskset -c 0,1 make proof-noise
    taskset -c 0,1 make proof-settling
    taskset -c 0,1 make check-design
    taskset -c 0,1 make proof-design
    taskset -c 0,1 make signoff-input_pair
    taskset -c 0,1 make signoff-sc_integrator

| stage | budget | measured |
|---|---|---|
| install | 3 min | 11.0 s (timed at commit fda74fb, not again) |
| tables, netlists, layouts | 4 min | 586.2 s (device tables 584.2 s, passive table 0.3 s, netlists and layout 1.7 s timed at commit 94fb119) |
| pytest | 5 min | 168.2 s |
| bias proof (24 points, two ngspice runs each) | in the reserve | 24.8 s (at commit 36fc4ba) |
| GBW proof (three corners, one ngspice run each) | in the reserve | 17.5 s (at commit 36fc4ba) |
| noise-sweep proof (two sensor cases, nine widths each, two runs at once) | in the reserve | 98.0 s |
| settling proof (two OTA cases, five corners, two steps, each at two time steps: 40 transients, two at once) | in the reserve | 234.6 s and 0.41 GB (at commit fc25acf, alone); three cases and 60 transients since commit 7940754, not timed alone on two cores |
| optimiser's check (`python3 -m siegm.optimise --compare`: 40 trials, SLSQP from up to two of them, nine corners; one core) | in the reserve | about 13 min (at commit 7940754, on one core beside a CI run on two others) |
| design proof (nine corners, one AC run and one transient each) | in the reserve | 18.7 s on four cores (at commit 7940754) |
| signoff input_pair (drc, lvs, pex, four testbenches at nine corners, the gain also at 1.08 V and 1.32 V, 40 mismatch samples, one fault) | 6 min | 121 s (sum of the check times) |
| signoff sc_integrator (no bench built yet, every row pending, the table_swap fault) | 30 min | 53 s (the fault check) |
| total | 48 min, 12 min reserve | 1056 s (the whole run) |

A whole `bash .ci/run` under `taskset -c 0,1` in a fresh clone with an empty HOME took 17 min 36 s of wall-clock time and at most 0.80 GB of memory (`/usr/bin/time -v`), at commit 4875197. The table build and the pytest time are the figures that `siegm.tables` and pytest printed in that run, the noise-sweep proof was timed in the same clone after it, and the sign-off lines are the check times that signoff printed. The bias and GBW proofs were timed the same way at commit 36fc4ba, when that run took 15 min 25 s. The install and the netlists and layouts were not timed again. The same run at commit 52e923a took 12 min 28 s with the tables at 483.6 s; the tables did not change between the two, and we have not found why they took 95 s longer the second time. At commit 94fb119, before the VDS grid grew from 15 to 19 points, the whole run took 9 min 50 s and 0.43 GB.

The tables take more than their share of the second line. Each deck sweeps seven devices (six finger widths and one pair of fingers) over 19 drain voltages. Since commit fe2e7e3 each sweep is written as a binary raw file in place of text, and 0.2 um joined the lengths, so there are 594 decks. On the same two cores (`taskset -c 6,7`, with other runs on the remaining cores of the design machine) the 540 text decks of commit 5f1be42 took 592.7 s and the 594 binary decks of commit fe2e7e3 took 397.2 s. The tables are equal to single precision at the lengths both builds hold. The four drain voltages added through the knee from triode to saturation (design review, H-3) cost about 100 s of that.

Two ngspice runs pinned to two cores first took 30 s each in place of 1 s, because the kit's OSDI models start an OpenMP worker that OMP_NUM_THREADS=1 does not stop, and the two workers spin against the two runs. Every ngspice run of siegm now also sets OMP_THREAD_LIMIT=1.

The install figure is low because the machine already held numpy, scipy, Jinja2 and gdstk in its pip cache and site-packages. On a machine without them pip downloads and builds their wheels, which we have not timed. The kit and signoff are on the design machines. `.ci/run` installs ngspice, KLayout, Magic or Netgen from Debian only where one is missing, which we have not timed.

Nothing of the integrator runs yet, so its 30 minute line is still unproven. The first extracted transient of sc_integrator must be timed as soon as it exists, against the budget of 50 s on one core.
