# Sizing tool

The sizing tool works from tables of sg13_lv_nmos and sg13_lv_pmos that ngspice characterises on this machine. A designer picks a length and a gm/ID for each device, and the tables give its width, bias voltages, small-signal figures, capacitances and noise at each corner. This note covers the tables, the lookup and the bias proof. The equations, the optimiser and the capacitance matching will build on them.

## Tables

`make tables` runs `python3 -m siegm.tables --jobs 2 -o build/tables` and writes one file per device and corner, build/tables/DEVICE_CORNER.npz (for example nmos_ss_m40.npz). The files are build output and are never committed. A deck that fails, writes fewer points than the grid or gives a value that is not finite stops the whole build with the deck's name, and no table of that build is written. Earlier tables in the folder are left as they were.

| axis | values |
|---|---|
| corner | tt, ss and ff, each at -40, 27 and 85 C (tt_27, ss_m40, ff_85 and so on) |
| finger width | 0.15, 0.3, 0.5, 1, 2 and 5 um, one finger each |
| L | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5 and 2.0 um |
| VGS | 0 to 1.2 V in 10 mV steps |
| VDS | 0, 0.02, 0.05, then 0.1 to 1.2 V in 0.1 V steps |
| VSB | 0, 0.3 and 0.6 V |

Every voltage is a magnitude. The PMOS decks run with the source at 0 V and the gate, drain and body mirrored, so VGS means VSG for the PMOS. One deck per device, corner, L and VSB (540 in all) places the six single fingers side by side, plus one device of two 5 um fingers, and runs the nested DC sweep. With `--jobs N` that many ngspice runs go at once, one thread and one run folder each.

Each point holds the drain current and these PSP instance quantities: gm, gds, gmb, the intrinsic cgg, cgs, cgd, cgb, cdd and cdg, the overlaps cgsol and cgdol, the drain junction cjd with its bottom, STI-edge and gate-edge parts, vth, vdss, and the noise densities sid (thermal, A^2/Hz) and sfl (flicker at 1 Hz, A^2/Hz). Each file also records the axes, the ngspice version, a SHA-256 digest of the kit's MOS model files and the command that made it. A table whose digest differs from the installed kit is refused.

The finger width is an axis because the kit's devices change with it. At L = 0.5 um, tt 27 C and equal current per width, the NMOS VGS at gm/ID 6 was 0.614, 0.606, 0.588 and 0.569 V for one finger of 1, 2, 5 and 10 um. The first bias proof, on 5 um tables alone, predicted a 1.53 um NMOS 21 mV low in VGS. The design review of the change is in the design review note, rows F-1 to F-6.

## Lookup

```python
from siegm import lookup

pmos = lookup.device("pmos", "ss_m40")                   # cached; lookup.Device(...) reads afresh
pmos.look("gm_gds", l_um=0.5, vgs=0.45, vds=0.3)         # one figure, one 5 um finger
pmos.figures(0.5, 0.45, 0.3, vsb=0.3, finger_um=2.0)     # every figure at a point
vgs = pmos.vgs(12, l_um=0.5, vds=0.3)                    # gm/ID to VGS
point = pmos.size(12, l_um=0.5, current=32e-6, vds=0.3)  # width, fingers, VGS, gm, gds, capacitances
pmos.drain_capacitance(0.5, vgs, 0.3, 0.0, w_um=20.0, count=4)
```

| figure | meaning |
|---|---|
| id_w | drain current per width (A/um) |
| gm_id, gm_gds, gmb_gm | gm/ID (1/V), intrinsic gain, body transconductance over gm |
| ft | gm/(2 pi cgg) |
| ft_gain | frequency where the current gain id/ig falls to one, gm/(2 pi sqrt(cgg^2 - cdg^2)) |
| cgg_w, cgs_w, cgd_w, cgb_w, cdd_w, cdg_w | capacitances per width (F/um), overlaps and drain junction included |
| vth, vdsat | threshold and saturation voltage (V) |
| gamma | sid / (4 kT gm) |
| flicker | gate-referred flicker density at 1 Hz times W L (V^2 um^2/Hz) |

Between grid points each saved quantity is interpolated geometrically (its logarithm over log L, log finger width, VDS and VGS) where both neighbours are positive, and linearly where one is zero or negative. This follows the exponential of weak inversion and the near power laws in L and W. VSB is looked up only at its three grid values, and the temperature only at the three of the corners. A point off the grid, an unknown device, corner or figure, or a table file that is missing, truncated or garbled raises `lookup.TableLookupError`. Nothing is extrapolated or clamped.

`size()` draws every device with fingers of at most 5 um. It solves the width at one finger, then two and so on, and keeps the first count whose fingers fit, because the current per width changes with the finger width and a count picked from a first guess can have no fixed point (design review, F-1). A width that needs fingers narrower than 0.15 um is refused. The capacitances depend on the number of fingers as well as their width:

- A part of the kit's overlap capacitance follows the finger width and is not repeated by further fingers (its outer fringe, cfrw/ng in the model card). The device of two 5 um fingers in each deck measures that part at every point, about 0.3 of the NMOS overlap and 0.2 of the PMOS overlap.
- Fingers that share a drain lose most of its STI edge. The drain junction is scaled part by part with the drain area and perimeter that the kit's subcircuit gives the chosen finger count.

Two fT figures are kept on purpose. The current gain of a device with its drain held is |gm - j w cdg| / (w cgg), so it crosses one 5 to 20 % above gm/(2 pi cgg). `ft_gain` predicts that crossing and the bias proof compares it with ngspice. `ft` is the usual gm/ID-chart figure.

Plots of gm/ID against VGS, and gm/gds and fT against gm/ID, for both devices at L = 0.13, 0.5 and 2 um (tt 27 C, one 5 um finger, VDS 0.6 V) are written by `make plots` to build/plots/nmos_tt_27.png and build/plots/pmos_tt_27.png. The target installs matplotlib, and the plots are not committed and not run in CI.

## Accuracy

The lookup was compared with direct ngspice sweeps (1 mV steps in VGS) of devices off the grid, at the same gm/ID as the sizing uses it, at tt 27 C, ss -40 C and ff 85 C and gm/ID 6, 8, 12 and 18. The limits are 5 % in ID/W, gm/gds and cgg/W and 3 mV in VGS (tests/test_lookup_accuracy.py). The worst errors over the three corners and four gm/ID values, from the run at commit c54f38e:

| case | device | VGS | ID/W | gm/gds | cgg/W |
|---|---|---|---|---|---|
| L = 0.3 um, finger 5 um | nmos | +1.9 mV | -1.9 % | -0.4 % | -0.8 % |
| | pmos | +0.8 mV | -0.4 % | -1.6 % | -0.5 % |
| finger 1.5 um, L = 0.5 um | nmos | -0.8 mV | +0.1 % | +0.6 % | +0.1 % |
| | pmos | +0.3 mV | +0.3 % | +0.5 % | -0.1 % |
| finger 3.5 um, L = 0.5 um | nmos | -1.1 mV | +0.1 % | +0.6 % | -0.1 % |
| | pmos | +0.2 mV | +0.4 % | +0.4 % | -0.1 % |
| finger 0.4 um, L = 1 um | nmos | -1.0 mV | +0.2 % | +1.2 % | +0.1 % |
| | pmos | +0.8 mV | -0.3 % | +1.6 % | -0.2 % |
| VDS = 0.45 V, L = 0.5 um | nmos | -0.2 mV | -0.2 % | -1.8 % | +0.1 % |
| | pmos | -0.3 mV | -0.3 % | -3.0 % | +0.1 % |
| 4 fingers of 5 um, L = 0.5 um | nmos | +0.1 mV | +0.1 % | +0.0 % | -0.0 % |
| | pmos | +0.3 mV | +0.1 % | -0.1 % | -0.0 % |

Every kind of figure is also compared once with a hand calculation or a second simulation at tt 27 C (tests/test_hand_checks.py, run at commit a32c583):

| check | nmos | pmos |
|---|---|---|
| gm/ID at VGS 0.15 V, L = 1 um, against 1/(n kT/q) with n from the table's own slope | 30.47 against 30.45 (n = 1.27) | 31.50 against 31.50 (n = 1.23) |
| cgg/W at VGS 1.2 V, VDS 0, L = 2 um, against Cox L plus two overlaps from the kit's tox and lov | 0.81 of it | 0.69 of it |
| gamma at VGS 0.8 V, VDS 0.6 V, L = 2 um (long-channel 2n/3 about 0.81) | 0.84 | 1.56, which is 0.84 times the kit's PMOS noise factor fnto of 1.85 |
| capacitances, drain capacitance of 3 and 4 fingers, and ft_gain against an ngspice AC run | within 0.03 % | within 0.54 % |
| sid and sfl against an ngspice .noise run at 1 Hz, 10 Hz and 100 MHz | within 0.01 % | within 0.01 % |
| gm, gds and gmb against the table's own drain current over VGS, VDS and VSB | within 0.3 % | within 0.1 % |

The cgg shortfall against the oxide capacitance is the poly depletion and the inversion-layer thickness, and it is larger for the PMOS, whose gate is less heavily doped. The test window of 0.6 to 0.95 still catches a factor of 2. One check is a listed miss. In weak inversion the NMOS gmb/gm reads 0.132 against n - 1 = 0.270, because the model's interface-state term (ct) steepens the subthreshold slope without adding body coupling. The table's gmb agrees with ngspice and with its own drain current over VSB, so the table is right and the simple theory is not. The PMOS reads 0.206 against 0.228.

Known gaps:

- The PMOS gate-to-bulk overlap (cgbovl) is not saved, so its cgb_w reads 0.5 % low.
- A device wider than 5 um per finger is outside the tables. The input_pair bleed devices (24 um in 2 fingers) are drawn that way. They will be re-fingered when the tool resizes input_pair.
- Current mirrors should keep the finger width of their reference and differ only in finger count. The design review (F-5) measured up to 20 % of corner spread in the output current when the output device takes other finger widths. The OTA design procedure must follow this rule.

## Bias proof

`make proof-bias` runs `python3 -m siegm.proof bias`, and CI runs it with every build. For each device at L = 0.5 um, ID = 50 uA and gm/ID 6, 12 and 18, at VDS = 0.6 V and VSB = 0, the tool predicts W, the finger count, VGS, gm, gds and ft_gain from the tables. ngspice then runs the device of that width and finger count with its drain held at 0.6 V and its gate swept in 0.2 mV steps, and reads the operating point where the drain takes 50 uA. A gate servo was tried first, but the kit's gate-induced drain leakage gives that loop a second solution with the gate volts below ground. A second run holds the gate at the predicted VGS and reads the drain current there, which gives the simulated width as the predicted one times 50 uA over that current. The same run reads fT where |id/ig| crosses one, with an AC current driven into the gate through a 1 GH inductor. The proof fails when gm, gds, W or fT is off by more than 15 % or VGS by more than 15 mV, at tt, ss and ff 27 C.

From the run at commit c54f38e:

| device | gm/ID | fingers | W predicted | VGS predicted | error of W, VGS, gm, gds, fT |
|---|---|---|---|---|---|
| nmos | 6 | 1 | 1.579 um | 0.6026 V | -0.2 %, -0.3 mV, +0.0 %, +0.1 %, -0.0 % |
| nmos | 12 | 2 | 8.178 um | 0.3926 V | -0.7 %, -0.6 mV, +0.0 %, -0.3 %, +0.0 % |
| nmos | 18 | 6 | 27.27 um | 0.3088 V | -0.5 %, -0.3 mV, -0.0 %, -0.3 %, -0.0 % |
| pmos | 6 | 2 | 6.087 um | 0.6787 V | -0.3 %, -0.5 mV, +0.2 %, -0.3 %, +0.3 % |
| pmos | 12 | 7 | 29.79 um | 0.4922 V | -0.1 %, -0.1 mV, +0.1 %, -0.2 %, +0.2 % |
| pmos | 18 | 19 | 92.82 um | 0.4155 V | +0.1 %, +0.1 mV, -0.0 %, -0.1 %, +0.1 % |

Over ss, tt and ff at 27 C the worst errors were 1.0 % in W, 0.8 mV in VGS, 0.2 % in gm, 0.3 % in gds and 0.3 % in fT. With the nmos and pmos tables swapped in the lookup (the table_swap fault) the proof failed at every point of tt 27 C, with gds off by up to -85 % for the NMOS and +444 % for the PMOS, and W by up to +1425 % (run on a patched copy at commit 7358e7a).
