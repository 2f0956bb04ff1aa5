# Sizing tool

The sizing tool works from tables of sg13_lv_nmos and sg13_lv_pmos that ngspice characterises on this machine. A designer picks a length and a gm/ID for each device, and the tables give its width, bias voltages, small-signal figures, capacitances and noise at each corner. This note covers the tables of the devices and the passives, the lookup, the bias proof, the design equations of miller_ota with its design procedure and GBW proof, and the capacitance matching of input_pair with its noise-sweep proof. The optimiser will build on them.

## Tables

`make tables` runs `python3 -m siegm.tables --jobs 2 -o build/tables` and writes one file per device and corner, build/tables/DEVICE_CORNER.npz (for example nmos_ss_m40.npz). The files are build output and are never committed. A deck that fails, writes fewer points than the grid or gives a value that is not finite stops the whole build with the deck's name, and no table of that build is written. Earlier tables in the folder are left as they were.

| axis | values |
|---|---|
| corner | tt, ss and ff, each at -40, 27 and 85 C (tt_27, ss_m40, ff_85 and so on) |
| finger width | 0.15, 0.3, 0.5, 1, 2 and 5 um, one finger each |
| L | 0.13, 0.15, 0.18, 0.2, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5 and 2.0 um |
| VGS | 0 to 1.2 V in 10 mV steps |
| VDS | 0, 0.02, 0.05, 0.075, 0.1, then 0.15 to 0.4 V in 0.05 V steps and 0.5 to 1.2 V in 0.1 V steps |
| VSB | 0, 0.3 and 0.6 V |

Every voltage is a magnitude. The PMOS decks run with the source at 0 V and the gate, drain and body mirrored, so VGS means VSG for the PMOS. One deck per device, corner, L and VSB (594 in all) places the six single fingers side by side, plus one device of two 5 um fingers, and runs the nested DC sweep. Each sweep is written as a binary raw file, which costs ngspice and the reader less than text. With `--jobs N` that many ngspice runs go at once, one thread and one run folder each. Every length that a design file or an OTA case draws must be one of the grid's (0.2 um joined it for the pair of input_pair), and the design and case readers refuse any other.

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

Between grid points each saved quantity is interpolated geometrically (its logarithm over log finger width and VGS) where both neighbours are positive, and linearly where one is zero or negative. Over L it follows the cubic through the four nearest grid lengths in log L, in its logarithm where all four are positive, because the kit's current per width rises with L from 0.18 to 0.25 um, where a straight step read ID/W up to 10 % low (design review, T3). Over VDS it follows a monotone cubic (Fritsch and Carlson) through two grid points on either side, in its logarithm where all four are positive and in the values near VDS = 0, where the drain current starts at zero. A straight step across the knee from triode to saturation read gm/gds 26 to 29 % low at VDS = 0.15 to 0.16 V on the first grid of 0.1 V steps (design review, H-3), so the grid is also denser up to 0.4 V. This follows the exponential of weak inversion and the near power laws in L and W. Between the VSB points each quantity follows the parabola through the three grid values, in its logarithm where all three are positive, because the threshold moves with the square root of the surface potential plus VSB. The temperature is looked up only at the three of the corners. A point off the grid, an unknown device, corner or figure, or a table file that is missing, truncated or garbled raises `lookup.TableLookupError`. Nothing is extrapolated or clamped.

`size()` draws every device with fingers of at most 5 um. It solves the width at one finger, then two and so on, and keeps the first count whose fingers fit, because the current per width changes with the finger width and a count picked from a first guess can have no fixed point (design review, F-1). A width that needs fingers narrower than 0.15 um is refused. The capacitances depend on the number of fingers as well as their width:

- A part of the kit's overlap capacitance follows the finger width and is not repeated by further fingers (its outer fringe, cfrw/ng in the model card). The device of two 5 um fingers in each deck measures that part at every point, about 0.3 of the NMOS overlap and 0.2 of the PMOS overlap.
- Fingers that share a drain lose most of its STI edge. The drain junction is scaled part by part with the drain area and perimeter that the kit's subcircuit gives the chosen finger count.

Two fT figures are kept on purpose. The current gain of a device with its drain held is |gm - j w cdg| / (w cgg), so it crosses one 5 to 20 % above gm/(2 pi cgg). `ft_gain` predicts that crossing and the bias proof compares it with ngspice. `ft` is the usual gm/ID-chart figure.

Plots of gm/ID against VGS, and gm/gds and fT against gm/ID, for both devices at L = 0.13, 0.5 and 2 um (tt 27 C, one 5 um finger, VDS 0.6 V) are written by `make plots` to build/plots/nmos_tt_27.png and build/plots/pmos_tt_27.png. They are not committed. matplotlib is in the test extras, and tests/test_plots.py draws the NMOS plot in CI and checks its three panels and their curves.

## Accuracy

The lookup was compared with direct ngspice sweeps (1 mV steps in VGS) of devices off the grid, at the same gm/ID as the sizing uses it, at tt 27 C, ss -40 C and ff 85 C and gm/ID 6, 8, 12 and 18. The limits are 5 % in ID/W, gm/gds and cgg/W and 3 mV in VGS (tests/test_lookup_accuracy.py). The worst errors over the three corners and four gm/ID values, from the run at commit e59b841:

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
| VDS = 0.45 V, L = 0.5 um | nmos | +0.1 mV | -0.1 % | -0.3 % | -0.0 % |
| | pmos | +0.3 mV | -0.1 % | -0.5 % | -0.0 % |
| 4 fingers of 5 um, L = 0.5 um | nmos | +0.1 mV | +0.1 % | +0.0 % | -0.0 % |
| | pmos | +0.3 mV | +0.1 % | -0.1 % | -0.0 % |
| VSB = 0.15 V, L = 0.5 um | nmos | -0.2 mV | +0.3 % | -0.2 % | -0.2 % |
| | pmos | +0.7 mV | +1.5 % | -0.7 % | +0.5 % |
| VSB = 0.45 V, L = 0.5 um | nmos | +0.3 mV | -0.2 % | +0.2 % | -0.1 % |
| | pmos | +0.4 mV | -0.9 % | +0.4 % | -0.3 % |
| VSB = 0.1 V, L = 0.13 um | nmos | +0.5 mV | +1.0 % | +0.3 % | -0.0 % |
| | pmos | +0.4 mV | +1.1 % | -0.0 % | -0.1 % |
| VDS = 0.16 V, L = 0.5 um | nmos | -0.3 mV | -0.3 % | -1.7 % | +0.1 % |
| | pmos | -0.2 mV | -0.3 % | -1.2 % | +0.1 % |
| VDS = 0.13 V, L = 0.5 um | nmos | +0.4 mV | -0.5 % | -2.7 % | -0.1 % |
| | pmos | +0.4 mV | -0.5 % | -2.5 % | -0.1 % |
| VDS = 0.03 V, L = 0.5 um | nmos | +0.6 mV | -0.5 % | -0.7 % | +0.1 % |
| | pmos | +0.7 mV | -0.5 % | -0.8 % | +0.2 % |

Lengths between the grid points were compared the same way at L = 0.2 (now on the grid), 0.3, 0.42, 0.6, 0.85, 1.2 and 1.75 um, one 5 um finger at VDS 0.6 V, both devices, at tt -40 C, ss 27 C and ff 85 C and gm/ID 4, 8, 12 and 18, and 24 at the two cooler corners (22 at ff 85 C, where the PMOS at 0.2 um peaks at 23.4). The worst errors over these 42 sweeps, read by the lookup with the straight step over log L on the former grid (commit 5f1be42) and by the cubic on the new grid (commit fe2e7e3):

| figure | straight step, former grid | cubic, 0.2 um on the grid |
|---|---|---|
| VGS | +3.33 mV (nmos, ff 85 C, 0.2 um, gm/ID 4) | -0.59 mV (nmos, ff 85 C, 0.3 um, gm/ID 4) |
| ID/W | -9.6 % (nmos, ff 85 C, 0.2 um, gm/ID 22) | +0.75 % (nmos, tt -40 C, 0.3 um, gm/ID 24) |
| gm/gds | -2.1 % (pmos, ss 27 C, 0.2 um, gm/ID 24) | -1.3 % (nmos, tt -40 C, 0.3 um, gm/ID 4) |
| cgg/W | -1.0 % (nmos, tt -40 C, 0.3 um, gm/ID 24) | +0.16 % (nmos, ff 85 C, 0.3 um, gm/ID 4) |

One case is a listed miss in the same tests. At L = 2 um, ss -40 C and VBS = 0.15 V the PMOS gm/gds in weak inversion reads +6.0 % (2535 against 2392), because the VSB parabola bends less than the device there (design review, H-4).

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

## Checks by review

The reviews of the finger-width axis, of the interpolation over VSB and of the noise-optimal width ran their own ngspice sweeps against the tool. The faults they found are rows F-1 to F-6, H-1 to H-7 and K-1 to K-7 of the design review, and what they found sound is below.

| change | check | result |
|---|---|---|
| finger-width axis | log-width interpolation between the table widths, fingers of 1.5 to 4.5 um, three lengths, five corners | worst 1.27 mV in VGS and 0.86 % in current per width |
| finger-width axis | current, gm, gds and intrinsic cgg against the finger count at a fixed finger width, 2 to 16 fingers | scale to four digits |
| finger-width axis | one width axis for every corner | sound |
| finger-width axis | bias proof rerun with the tool's finger counts | VGS within 0.9 mV, gm within 0.2 %, gds within 0.4 % |
| VSB interpolation | 162 sweeps (both devices, nine corners, L of 0.13, 0.5 and 2 um, fingers of 0.15 and 5 um, VDS 0.02 to 1.2 V) at gm/ID up to 0.8 of its peak | worst 2.2 % in ID/W, 1.6 % in gm/ID, 0.8 % in gmb/gm, 3.5 % in cgg/W, 1.4 % in gamma, 0.8 mV in vth and 1.45 mV in VGS |
| VSB interpolation | 61 VSB values | continuous through 0.3 V, ID falling with VSB and rising with VGS |
| noise-optimal width | the half circuit in closed form against an ideal ngspice half circuit | the same to five digits |
| noise-optimal width | the signed-off input_pair swept at five corners with the thesis sensor | least noise at 97.5 um at tt 27 C (85 to 110 um over the corners), against 98.4 um by the gate's own capacitance and 42.0 um by the pin form in the review's closed form |
| noise-optimal width | a literal half-bridge and a single-ended drive | the same optimum as the differential drive |
| noise-optimal width | the pair's flicker noise at tt 27 C | 46 % of the noise power at 104 um and 66 % at 34 um |
| noise-optimal width | bandwidth at every width and corner run | 186 MHz or more |

The review of the VSB interpolation did not check multi-finger devices at an off-grid VSB, an off-grid VGS together with an off-grid VSB, ft, cgs, cgd and cdg, the noise against .noise runs, or temperatures between corners. The review of the noise-optimal width did not check the extracted netlist, the corners tt -40 C, tt 85 C, ss 27 C and ff 27 C, the supply, mismatch, other lengths or currents, the tool's code or the area.

## Bias proof

`make proof-bias` runs `python3 -m siegm.proof bias`, and CI runs it with every build. For each device at L = 0.5 um, ID = 50 uA and gm/ID 6, 12 and 18, at VDS = 0.6 V and VSB = 0, and at two points with the body off the source and VDS between grid points, the tool predicts W, the finger count, VGS, gm, gds, gmb and ft_gain from the tables. The two points are a PMOS at gm/ID 18, VSD = 0.3 V and VBS = 0.38 V, like the pair of miller_ota with its n-well at vdd, and an NMOS at gm/ID 8, VDS = 0.16 V and VSB = 0.25 V, like its cascode near the edge of saturation (design review, H-3 and H-6). ngspice then runs the device of that width and finger count with its drain and body held and its gate swept in 0.2 mV steps, and reads the operating point where the drain takes 50 uA. A gate servo was tried first, but the kit's gate-induced drain leakage gives that loop a second solution with the gate volts below ground. A second run holds the gate at the predicted VGS and reads the drain current there, which gives the simulated width as the predicted one times 50 uA over that current. The same run reads fT where |id/ig| crosses one, with an AC current driven into the gate through a 1 GH inductor. The proof fails when gm, gds, gmb, W or fT is off by more than 15 % or VGS by more than 15 mV, at tt, ss and ff 27 C.

At tt 27 C, from the run at commit e59b841:

| device | gm/ID | VDS | VSB | fingers | W predicted | VGS predicted | error of W, VGS, gm, gds, gmb, fT |
|---|---|---|---|---|---|---|---|
| nmos | 6 | 0.6 V | 0 V | 1 | 1.579 um | 0.6026 V | -0.2 %, -0.3 mV, +0.0 %, +0.1 %, -0.1 %, -0.0 % |
| nmos | 12 | 0.6 V | 0 V | 2 | 8.178 um | 0.3926 V | -0.7 %, -0.6 mV, +0.0 %, -0.3 %, -0.2 %, +0.0 % |
| nmos | 18 | 0.6 V | 0 V | 6 | 27.27 um | 0.3088 V | -0.5 %, -0.3 mV, -0.0 %, -0.3 %, -0.1 %, -0.0 % |
| pmos | 6 | 0.6 V | 0 V | 2 | 6.087 um | 0.6787 V | -0.3 %, -0.5 mV, +0.2 %, -0.3 %, +0.1 %, +0.3 % |
| pmos | 12 | 0.6 V | 0 V | 7 | 29.79 um | 0.4922 V | -0.1 %, -0.1 mV, +0.1 %, -0.2 %, +0.0 %, +0.2 % |
| pmos | 18 | 0.6 V | 0 V | 19 | 92.82 um | 0.4155 V | +0.1 %, +0.1 mV, -0.0 %, -0.1 %, -0.0 %, +0.1 % |
| pmos | 18 | 0.3 V | 0.38 V | 21 | 100.9 um | 0.4786 V | +0.2 %, +0.1 mV, -0.2 %, -0.4 %, -0.2 %, +0.0 % |
| nmos | 8 | 0.16 V | 0.25 V | 1 | 4.04 um | 0.5197 V | -0.5 %, -0.7 mV, -0.2 %, +0.7 %, -0.4 %, -0.3 % |

Over ss, tt and ff at 27 C the worst errors were 1.0 % in W, 0.8 mV in VGS, 0.2 % in gm, 0.7 % in gds, 0.4 % in gmb and 0.3 % in fT (24 points). With the nmos and pmos tables swapped in the lookup (the table_swap fault) the proof failed at every point of tt 27 C, with gds off by up to -85 % for the NMOS and +444 % for the PMOS, and W by up to +1425 % (run on a patched copy at commit 7358e7a). The same patch on the lookup of commit e59b841 failed every point of tt 27 C again, with gds off by up to -85 % (NMOS) and +452 % (PMOS) and VGS by up to -397 mV.

## Passives

The equations take the capacitors and resistors of the kit from a small table, build/tables/passives.npz, so that they never call the simulator. Each transistor corner is paired with the kit's passive corner as the sign-off limits pair them (signoff/sc_integrator.limits.toml):

| transistor corner | cornerRES.lib | cornerCAP.lib |
|---|---|---|
| tt_m40, tt_27, tt_85 | res_typ | cap_typ |
| ss_m40, ss_27, ss_85 | res_wcs | cap_wcs |
| ff_m40, ff_27, ff_85 | res_bcs | cap_bcs |

The passives run at the temperature of their corner. `make tables` runs `python3 -m siegm.passives --jobs 2 -o build/tables`, one ngspice deck per corner (nine in all), which took 0.3 s on two cores and 0.6 s on one. The file holds every measured point and every fitted figure, the widths, the ngspice version, a SHA-256 digest of capacitors_mod.lib, resistors_mod.lib, cornerCAP.lib and cornerRES.lib, and the command that made it. A table whose digest differs from the installed model files is refused. A deck that fails, prints nothing, or gives a value that is not finite or not positive stops the build with the deck's name, and an earlier passives.npz is left as it was.

```python
from siegm import passives

p = passives.corner("ss_85")                # cached; passives.Passives("ss_85") reads afresh
p.cmim(20.0, 20.0)                          # F of one cap_cmim, w and l in um
p.resistance("rhigh", 0.5, 100.0)           # ohm
p.body("rhigh", 0.5, 100.0)                 # F from the resistor to its bn terminal
p.length("rppd", 2e3, 1.0)                  # um of rppd at 1 um width for 2 kohm
```

A size that is not positive, a resistor width that the table does not hold, an unknown kind or corner and a missing or stale table raise `passives.PassiveError`.

### Measurement

- cap_cmim is measured at three square sizes (5, 10 and 20 um) by an AC run at 1 MHz, C = Im(I)/(2 pi f V). The result is fitted by least squares to C = ca w l + cp 2 (w + l).
- rhigh and rppd are measured at widths of 0.5, 1 and 2 um. rhigh is run at lengths of 10, 50 and 200 um and rppd at 2, 5 and 20 um, with the body bn at 0 V. R = dV/dI comes from a DC run with one end at 0.5 V and the other at 0.49 and 0.51 V. Each width is fitted to R = r_length l + r_end.
- The body capacitance comes from an AC run with both ends driven together, taking the current into bn. It is split the same way into a per-length part and an end part.

Every fit must leave each point within 0.5 % of the line, or the build fails. The kit's models are linear in size, so the residuals of this build were below 2e-8.

### Figures

Resistors are given at w = 0.5 um (rhigh) and w = 1 um (rppd). The end part is the sum of both contacts. `python3 -m siegm.passives --print` prints this table from build/tables/passives.npz.

| corner | rhigh ohm/um | rhigh end ohm | rppd ohm/um | rppd end ohm | cmim fF/um^2 | cmim aF/um |
|---|---|---|---|---|---|---|
| tt_m40 | 3767.62 | 372.3 | 254.45 | 74.5 | 1.4997 | 39.99 |
| tt_27 | 3238.10 | 320.0 | 256.92 | 70.0 | 1.5000 | 40.00 |
| tt_85 | 2829.01 | 279.6 | 259.80 | 66.1 | 1.5003 | 40.01 |
| ss_m40 | 4709.52 | 372.3 | 279.90 | 74.5 | 1.6496 | 39.99 |
| ss_27 | 4047.63 | 320.0 | 282.61 | 70.0 | 1.6500 | 40.00 |
| ss_85 | 3536.27 | 279.6 | 285.78 | 66.1 | 1.6504 | 40.01 |
| ff_m40 | 2825.71 | 372.3 | 229.01 | 74.5 | 1.3497 | 39.99 |
| ff_27 | 2428.58 | 320.0 | 231.23 | 70.0 | 1.3500 | 40.00 |
| ff_85 | 2121.76 | 279.6 | 233.82 | 66.1 | 1.3503 | 40.01 |

The body capacitance is the same at every corner and temperature, and the same for rhigh and rppd of equal size:

| width | per length (aF/um) | end (aF) |
|---|---|---|
| 0.5 um | 95.0 | 106.7 |
| 1 um | 140.0 | 170.4 |
| 2 um | 230.0 | 297.8 |

### Hand checks

`tests/test_passives.py` checks a fresh build against the kit's own parameters. Every check below passed, and the measured figures match the model parameters to better than 0.001 %.

| check | expected | measured |
|---|---|---|
| rhigh tt_27 per length | 1360 ohm/sq over (w - 0.08 um), 3238.10 ohm/um at 0.5 um | 3238.10 ohm/um |
| rhigh and rppd ends | 2 rzspec / w, 320 ohm (rhigh, 0.5 um), 70 ohm (rppd, 1 um) | 320.0 ohm, 70.0 ohm |
| rhigh ss_27 and ff_27 over tt_27 | 1700/1360 = 1.25 and 1020/1360 = 0.75 | 1.2500 and 0.7500 |
| rppd tt_27 per length | 260 ohm/sq over (w + 0.012 um), 256.92 ohm/um at 1 um | 256.92 ohm/um |
| rppd ss_27 and ff_27 over tt_27 | 286/260 = 1.10 and 234/260 = 0.90 | 1.1000 and 0.9000 |
| cmim area part | 1.5, 1.65 and 1.35 fF/um^2 (tt, ss, ff at 27 C) | 1.5000, 1.6500, 1.3500 |
| cmim perimeter part | 40 aF/um (CJSW) at every corner | 39.99 to 40.01 aF/um |
| rhigh tt_85 over tt_27 | 1 + tc1 (58 K) = 0.8666 | 0.8737 |
| body per length and end | 90 aF/um^2 and 25 aF/um over the area and edge of the subcircuit | same to 0.001 % |

The rhigh temperature ratio is 0.8 % above tc1 alone because of the model's tc2 of 2.1e-6/K^2. With both terms the ratio is 0.87366, as measured. The tests hold these checks to 5 % for the tt_27 figures, 3 % for the corner ratios and the cmim, and 2 % for the temperature ratio.

### Notes on the kit's models

- The width offset of rhigh and rppd is applied twice. The subcircuit passes w - 0.04 um (rhigh) or w + 0.006 um (rppd) to r3_cmc, and the model card adds xw of the same value again. The rhigh sheet width is therefore w - 0.08 um, and at w = 0.5 um the resistance per length is 9.5 % above the figure from w - 0.04 um alone (4.3 % at 1 um, 2.1 % at 2 um). The table follows ngspice, because sign-off runs the same models.
- The contact resistance (r_end) does not follow the resistor corner. It is set by rzspec alone, so only the per-length part moves between res_typ, res_wcs and res_bcs.
- rppd has two temperature coefficients. The body rises by 1.1 % from 27 to 85 C (tc1 170e-6/K, tc2 0.4e-6/K^2), while the contacts fall by 5.5 % (tc1rc -950e-6/K).
- cap_cmim ignores cap_cpara, so its perimeter part stays at 40 aF/um at every corner and only the area part follows cap_wcs and cap_bcs. The cmim temperature coefficient is small (+0.02 % from 27 to 85 C).
- We found no voltage or frequency dependence worth keeping. In a separate run at tt_27 (not part of the build or the tests), one rhigh of 0.5 by 50 um and one rppd of 1 by 5 um changed by less than 4 ppm as the level of both ends went from 0 to 1.2 V. Their body capacitance stayed the same across that range and from 1 kHz to 100 MHz.

## Equations

siegm.equations holds the design relations of miller_ota in its integration-phase network, one function a relation, in SI units and without a simulator call. Device figures come from the lookup, and every capacitor and resistor from the passive table at the corner that the limits pair with the transistor corner (typical with tt, cap_wcs and res_wcs with ss, cap_bcs and res_bcs with ff).

```
python3 -m siegm.equations predict tests/cases/ota/study.toml [--corners tt_27 ss_85 ...]
python3 -m siegm.equations design tests/cases/ota/study.toml [--corner ss_85] [-o build/miller_ota.spice]
```

`predict` sizes the OTA of a case file at the case's own corner and then predicts every figure at the nine corners, with the worst corner of each specification row. `design` is the design procedure: it prints every width, finger count, current and bias voltage of the sized OTA and its predicted figures at one corner, and renders its netlist from siegm/templates/miller_ota.spice.j2. The netlist holds kit devices alone (sg13_lv_nmos, sg13_lv_pmos, rhigh, rppd and cap_cmim), which `netlist.ideal_elements` checks. A case file that is missing, not TOML, lacks a key, holds a value that is not a number or is out of range, or names an unknown device or device group stops the command with one line that names the file, the section and the key.

### OTA cases

A case file (tests/cases/ota/*.toml) holds the integration-phase network, the compensation, the currents, and gm/ID and L of each device group at the corner named by `corner`. tests/cases/ota/study.toml is the transistor-level study of the siegm architecture read in these terms.

| section | keys |
|---|---|
| supply | vdd, vcmi, vcmo, reference_ua (the 10 uA ibias) |
| network | cs_pf, ci_pf, load_pf (next stage's Cs), sense_pf and refresh_pf (CMFB), wiring_input_pf, wiring_first_pf, wiring_output_pf, phase_ns, step_v (differential), osr, tolerance, switch_ohm (phase-2 switch in series with Cs) |
| compensation | cc_pf, rz_ohm and rz_width_um (rppd), cm_resistor_mohm and cm_resistor_width_um (rhigh), damping_pf |
| currents | tail_ua, second_ua (each side) |
| pair, tail, second, second_load | device, gm_id, l_um |
| cascode | device, gm_id, l_um, x_v (the bottom-load drain at the case's corner) |
| load, cascode_bias | device, l_um |
| reference | device, gm_id, l_um (the ibias diode and its mirror) |

Capacitor and resistor values are typical values at 27 C. The tool draws each as a cap_cmim square or a resistor of the given width that has the value at tt 27 C, and reads the drawn part at every other corner.

### Sizing and bias

The load and the cascode bias take no gm/ID, because their gates are set elsewhere. The averaging resistors carry no DC current, so the gates of the bottom loads sit at the first-stage output, which is also the gate of the second stage. The second stage is therefore sized first from its gm/ID at VDS = vcmo, and its VGS fixes the first-stage output. The pair is sized at VSD = vcmi + VSG - V1, the cascode at its gm/ID with its source at x_v, and the bottom load at the shared VGS with its drain at x_v. ibias enters an NMOS diode, whose twin pulls the reference out of the tail's PMOS diode, and a twin of that diode feeds the cascode bias, an NMOS diode whose width gives x_v plus the cascode's VGS at the current it receives. The tail and its diode share one finger width and the finger counts set the ratio (design review, F-5). The diode takes the fewest fingers (up to 10) for which the ratio lands within 0.5 % of the case's tail current, each finger at the current density of the tail's gm/ID, and the ratio counts the current that the ibias mirror delivers at its own VDS. For the study's 64 uA this gives a diode of 5 fingers and a tail of 31, where the tail's own 5 um fingers would have given 62.5 or 67.6 uA. Every body sits at its rail. The pair's n-well is at vdd, so its VSB is vdd minus its source, and the cascodes sit in the substrate at VSB = X. Tying each body to its source was reviewed and rejected (design review, G-1 to G-6), because the pair then loses its body effect and with it about 2.5 dB of gain at 85 C.

At every other corner the drawn sizes are kept and the bias is solved again. Each bias branch carries what its mirror gives at its own VDS, the tail current follows from its mirror at the tail's VSD, and the first stage is iterated until the node X, the pair's VSD and the tail's VSD settle. The second stage then carries the current of the bottom loads' mirror at VDS = vcmo, which is why it draws more than its width ratio (siegm architecture, section Current). Its PMOS loads take whatever VSG carries that current, as the output CMFB makes them.

### Relations

| relation | function | source |
|---|---|---|
| beta = Ci / (Ci + Cs + Cin + Cp) | feedback_factor | integrator gain Cs/Ci of the reference thesis, section 5.4.2, equations 5-32 to 5-35 |
| complex beta at a frequency, with Cs through the phase-2 switch and Cgd (1 - A1) with A1 complex | feedback_factor_ac | same |
| Cin = Cgs + Cgb + Cgd abs(1 - A1), with A1 the signed first-stage gain at the frequency in question | input_capacitance, miller_multiplier | Miller effect, "Analysis and Design of Analog Integrated Circuits" |
| A = T / beta | probe_gain | design review, finding 5 |
| CL = Cs,next + Ci (1 - beta) + Csense + drains + wiring | output_load | siegm architecture, Budgets |
| C1 = second-stage gate + pair and cascode drains + wiring + damping capacitor + half the rhigh body | first_stage_node | design review, R3-1 |
| A1 = gm1 / (gds1 + gcascode + 1/Rcm), A2 = gm2 / (gds2 + gds,load) | first_stage_gain, cascode_conductance, second_stage_gain | "Analysis and Design of Analog Integrated Circuits" |
| GBW = gm1 / (2 pi Cc) | gbw | same |
| loaded GBW = gm1 gm2 / (2 pi (Cc (g1 + g2 + gm2) + g1 CL + g2 C1 + g1 g2 Rz Cc)) | loaded_gbw | the s term of the two-node denominator |
| p2 = gm2 Cc / (2 pi (C1 CL + Cc (C1 + CL))) | second_pole | same |
| z = 1 / (2 pi Cc (1/gm2 - Rz)), positive in the right half-plane | zero | same |
| p3 = (1/C1 + 1/Cc + 1/CL) / (2 pi Rz) | third_pole | same |
| exact two-node response A(s), A1(s) with Cc in series with Rz, Cgd2 across the second stage, and each drain current gm - s cdg | TwoStage | nodal analysis |
| crossover and phase margin of beta A(s), with beta taken at the crossover by iteration | crossover | design review, R3-2 |
| slew rate of one side, min(Itail / (2 Cc), I2 / (CL + C1)) | slew_rate | "Analog Integrated Circuit Design" (Johns and Martin), slew rate; design review, T1 |
| step: both halves of the integration phase followed in time, with the pair and the second stage on their large-signal curves (see Settling) | settling.Network | nodal analysis; design review, T1 and T2 |
| closed-loop poles of the two-node model through beta(s), whose Miller part and switch follow s | closed_loop_poles | design review, T2 |
| swing = 4 min(vcmo - vdsat,n, vdd - vcmo - vdsat,p) differential | swing | |
| supply = Itail + 2 I2 + the two bias branches | supply_current | |
| kT/C: sqrt(kT/C); in band sqrt(4kT / Cs / OSR) | ktc, ktc_in_band | noise folding of the reference thesis, section 3.2.2, equations 3-42 to 3-48; design review, finding 9 |
| OTA sampled noise: sqrt(8kT (gamma1 + gamma,load gm,load/gm1) / gm1 x (pi/2) fc / OSR) | ota_noise_in_band | "Understanding Delta-Sigma Data Converters", noise of switched-capacitor integrators; design review, R3-4 |
| offset: each device sqrt((Avt)^2/(W L) + ((Abeta^2/(W L) + (dW/W)^2 + (dL/L)^2) / (gm/ID)^2)), pair and loads twice, loads through gm,load/gm1, second stage through A1 | device_offset, offset_sigma, mismatch_coefficients | "Matching Properties of MOS Transistors" (Pelgrom et al.); coefficients from the kit's mismatch file |
| first-stage common-mode loop: outputs through Rcm with Cd across it onto the load gates | first_stage_cm_loop, cm_disturbance_settling | second review, case 1 |
| output CMFB: divider Csense / (Csense + Cgg,load), loop gain k gm,load / G2, unity-gain frequency k gm,load / (2 pi CL), refresh left Csense / (Csense + Crefresh) per cycle | cmfb_divider, cmfb_loop, cmfb_refresh | "Analog Integrated Circuit Design" (Johns and Martin), switched-capacitor CMFB |

The crossover, phase margin and step come from the exact two-node response, not from the pole and zero approximations, because p2 and p3 lie less than ten times apart (seven to nine times for the study's OTA), where the closed forms are off by 10 to 30 %. The closed forms are reported beside it. Cc in the GBW, p2 and the slew rate includes the second stage's Cgd, which sits across the second stage beside it.

Three parts of the model came from the GBW proof's first run, which missed beta at 10 kHz by 20 % and the phase margin by 6.6 degrees:

- Each drain current is gm - s cdg, with cdg the drain transcapacitance of the tables. The pair's cdg of about 90 fF at 0.6 mS lags its current by 5.6 degrees at 100 MHz, which the plain gm left out.
- beta is complex. Its phase at the crossover (about +2 degrees, from the Miller term's conductance and the switch) counts in the phase margin.
- The PMOS gm/gds cap of 50 applies to the gain rows alone (dc_gain_db and the stage gains), as the budget takes it (siegm architecture, section Gain). The dynamics and beta use the tables' own conductances, because the cap lowered the first-stage gain at 10 kHz from 63 to 45 and raised beta there by a fifth. dc_gain_table_db gives the gain with the tables' conductances.

The GBW is the loaded form. gm1 / (2 pi Cc) reads 12 % high for the study's OTA, because its second stage has a gain of only about 18 and the Miller multiplication of Cc falls short by (1 + C1/Cc) / A2.

The first-stage common-mode loop is a second-order loop. For a common-mode current into the first-stage outputs, the outputs see C1 without the damping capacitor, plus Cc times (1 + gm2 / (k gm,load)) because the second stage drives Cc against the CMFB. Its characteristic polynomial is (g + s C1) (1/R + s (Cd + Cm)) + s Cm (1/R + s Cd) + gm,load (1/R + s Cd), with Cm the load gate and the rhigh body at the middle node.

A loop that is overdamped by this polynomial can still settle slowly. After a common-mode current step the damping capacitor passes only Cd / (Cd + Cm) of the correction at once, and the rest follows through R (Cd + Cm), over 200 ns. For the study's OTA the predictions in the table below give a damping of 2.0 to 3.4, yet the outputs overshoot by about 30 % and reach 1 % only after 450 to 1140 ns (design review, EQ-1).

### Settling

The settling time comes from siegm.settling, which follows the integration phase in time. The network holds both halves of the testbench that the settling proof simulates:

- the input plates of Cs behind the phase-2 switch, and the summing nodes with Cs, Ci and their wiring;
- each pair device as its gm, gds, gmb and capacitances, with Cgs to the pair's common source and the drain current gm v - cdg dv/dt, and the tail as a conductance on the common source;
- the first-stage outputs with the cascoded loads, the averaging resistors and damping capacitors onto the load gates, and the Rz and Cc branch;
- the second stage with its Cgd and cdg, the outputs with the next stage's Cs, the drains and the wiring, and the CMFB sense capacitors and PMOS loads under the testbench's unity-gain CMFB law.

The pair devices and the second stage follow their large-signal curves: each device's current against its gate drive at its bias VDS and VSB, read from the tables and scaled along the drive so that its slope at the bias is the device's gm. The network is stepped with its exact matrix exponential, the nonlinear currents taken as the mean of their values at both ends of a step, in 5 ps steps until the pair has stayed within 1 % of balance for 1 ns and in 50 ps steps after that. The plates drop the sample over a 50 ps edge. The final value is the mean of the last 5 ns of a 61 ns run and the settling time the last exit of the 0.1 % band after the edge, as the transient bench takes them. Besides the settling time, predict prints the time the pair is steered past 90 %, the wrong-way move of the output through Ci, the slew rate of one side, the dominant closed-loop pole of the network and the envelope settling time (settle_envelope_ns). The last exit of the band jumps by half a period when a peak of the ring crosses the band's edge, which no search can follow. The envelope time starts from the state where the pair's steering first falls below 10 %, taken between two steps so that it moves smoothly, subtracts the settled state, splits the rest into the network's modes, and finds the last time that the real modes (with their signs) plus the magnitudes of the ringing pairs lie outside the band. It is never earlier than the last exit. For the study's case it reads 0 to 1.0 ns later (`python3 -m siegm.equations predict tests/cases/ota/study.toml`).

Each part of the network is there because a transient of the study's OTA showed it:

- With the pair steered each side's Cc gets half the tail current, so the slew rate is Itail / (2 (Cc + Cgd2)). The former formula gave the whole tail current to each side (design review, T1).
- The plates' step reaches the output through Ci before the loop acts. The output first moves 180 to 210 mV the wrong way, about 40 % of the step.
- The pair's Miller capacitance and the switch make beta complex and frequency dependent. The network's closed-loop pair at tt 27 C is -118.7 +- 199.5j MHz. The two-node model closed through beta(s) gives -117.9 +- 202.5j MHz, and closed through the magnitude of beta at the crossover it gave -110.3 +- 203j MHz, whose decay is 7 % slow (design review, T2).
- The common source falls about 100 mV while the conducting device follows its gate, and the charge of that node flows through the pair. At tt 27 C the conducting device drew 125 uA from a 64 uA tail for about 0.1 ns. Without this node the model stayed steered 0.3 ns longer and settled 6 % late.
- The two halves do not mirror each other. When the second stage carries little current the rising side's NMOS almost turns off (8 uA of 150 uA for the search case at tt 27 C), and the CMFB law lifts both PMOS loads. A half circuit with the odd part of the second stage's curve missed the search case by up to 25 %.

We also tried each pair device's Cgs as a nonlinear capacitor that falls away as the device turns off. It brought the study's case within 1 %, but the search case moved out to 4.7 % and the wrong-way move read 4 to 10 % high, so it was not kept.

### Hand checks

Each check is a test in tests/test_equations.py or tests/test_settling.py with its numbers worked out in the docstring.

| check | expected | tool |
|---|---|---|
| kT/C of 0.4 pF at 300 K | 101.76 uVrms | 101.76 uVrms |
| 4kT/Cs/OSR at 0.4 pF, 27 C, OSR 64 | 25.45 uVrms | 25.45 uVrms |
| OTA sampled noise at gm1 = 0.61 mS, gm,load/gm1 = 0.67, fc = 135 MHz | 17.34 uVrms | 17.34 uVrms |
| single-pole settling to 0.1 % with tau = 1 ns | 6.9078 ns | 6.9078 ns |
| slew rate of one side of the study's OTA at tt 27 C, 64.17 uA / (2 x 0.2337 pF) | 0.1373 V/ns | 0.1373 V/ns |
| wrong-way move through Ci of a 1 V sample, Cs 0.4, Ci 0.8, Cin 0.2 and 0.6 pF on each output, no device capacitances | -0.24242 V | -0.24242 V |
| settling of a first-order trace with tau = 1 ns, as the settling proof reads a transient | 6.9078 ns | within 2 ps |
| beta of Ci 0.8, Cs 0.4, Cin 0.15 and 0.05 pF of wiring | 0.5714 | 0.5714 |
| p2, z with and without Rz, p3, GBW of gm2 = 3 mS, Cc = C1 = 0.25 pF, CL = 1 pF, Rz = 870 ohm | 212.2, -1186.2, +1909.9, 1646, 382.0 MHz | within 0.1 % |
| the same against the exact two-node model | zero exact, p2 238.3 (Rz = 0) and 280.7 MHz, p3 1398.8 MHz | p2 within 12 % and 32 %, p3 within 18 % |
| offset of the study's loads, 1.86 um by 0.5 um | 4.044 mV per device, 11.5 mV at 3 sigma through 0.67 | same |
| the second review's common-mode loop, 500 kOhm into 70 fF | damping 0.114 | 0.114 |
| CMFB refresh with equal capacitors to 0.1 % | 10 cycles | 10 cycles |
| CMFB loop of 2 mS, divider 0.5, 0.1 mS and 1 pF | gain 10, 159.15 MHz, 1 ns | same |
| loaded GBW of the example above, with g1 = 15 uS and g2 = 150 uS | 339.3 MHz (11 % below gm1 / (2 pi Cc)) | 339.3 MHz, and the exact model within 0.1 % |
| lag of a 93 fF drain transcapacitance at 0.6 mS and 100 MHz | atan(0.097) = 5.6 degrees | same |
| crossover and phase margin against the loop written from its own poles and zero | | within 0.5 degrees |

The kit draws its threshold mismatch for each device (3.9 mV um over sqrt(W L) for the NMOS, 2.2 mV um for the PMOS), so a pair differs by sqrt(2) times that. The architecture's offset budget took 3.9 mV um as the difference of a pair, and its 8 mV for the study's loads is 11.5 mV by the kit (design review, EQ-5).

### The study's OTA

The tool sizes the study's case back to the study's devices within 2 %: the pair 80.06 um in 17 fingers (79 um in the study), the second stage 18.58 um (18.55), its PMOS loads 73.89 um (73.9), the cascode 3.73 um (3.66) and the bottom load 1.83 um (1.86). The cascode bias comes out at 0.44 um by 2 um (0.5 by 2 in the study), because the case's x_v of 0.29 V sets it, and the tail at 44.24 um in 31 fingers of 1.43 um beside a diode of 5 such fingers. Predicted at the nine corners with `python3 -m siegm.equations predict tests/cases/ota/study.toml` at commit 7fbdecc, and the settling and steered rows at commit 3b7a4bc with the model of the Settling section (the other rows did not move):

| figure | tt -40 | tt 27 | tt 85 | ss -40 | ss 27 | ss 85 | ff -40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| beta at 10 kHz | 0.220 | 0.228 | 0.257 | 0.240 | 0.248 | 0.269 | 0.202 | 0.213 | 0.255 |
| beta at the crossover | 0.527 | 0.531 | 0.534 | 0.540 | 0.544 | 0.546 | 0.512 | 0.517 | 0.520 |
| C1 (pF) | 0.260 | 0.259 | 0.259 | 0.269 | 0.267 | 0.267 | 0.252 | 0.251 | 0.252 |
| CL (pF) | 0.974 | 0.971 | 0.968 | 1.050 | 1.047 | 1.045 | 0.897 | 0.893 | 0.891 |
| GBW (MHz) | 441 | 370 | 323 | 395 | 330 | 288 | 499 | 419 | 365 |
| crossover (MHz) | 204 | 169 | 146 | 188 | 155 | 134 | 223 | 185 | 160 |
| phase margin (deg) | 52.4 | 50.9 | 49.5 | 54.2 | 52.8 | 51.3 | 50.2 | 48.8 | 47.7 |
| p2 (MHz) | 250 | 205 | 172 | 231 | 190 | 160 | 269 | 220 | 184 |
| zero (MHz) | -1195 | -1329 | -1499 | -973 | -1068 | -1187 | -1507 | -1702 | -1957 |
| p3 (MHz) | 1680 | 1679 | 1669 | 1444 | 1442 | 1434 | 1982 | 1982 | 1968 |
| DC gain, PMOS gm/gds held at 50 (dB) | 58.42 | 57.56 | 56.06 | 58.42 | 57.64 | 56.64 | 58.36 | 57.31 | 54.94 |
| DC gain, tables (dB) | 62.09 | 61.09 | 58.68 | 61.91 | 60.95 | 59.02 | 62.12 | 60.91 | 57.49 |
| settling (ns) | 6.61 | 9.54 | 11.20 | 7.34 | 10.05 | 12.04 | 7.34 | 8.88 | 10.34 |
| pair steered past 90 % (ns) | 1.52 | 1.50 | 1.53 | 1.77 | 1.69 | 1.71 | 1.34 | 1.34 | 1.37 |
| swing (Vpp) | 1.55 | 1.44 | 1.31 | 1.55 | 1.43 | 1.31 | 1.55 | 1.44 | 1.31 |
| supply (mA) | 0.960 | 0.913 | 0.881 | 0.939 | 0.896 | 0.865 | 0.981 | 0.931 | 0.899 |
| noise (uVrms) | 28.0 | 31.7 | 34.5 | 26.9 | 30.5 | 33.2 | 29.3 | 33.2 | 36.1 |
| offset, 3 sigma (mV) | 7.17 | 7.28 | 7.20 | 7.07 | 7.23 | 7.19 | 7.23 | 7.30 | 7.20 |
| first-stage CM damping | 2.96 | 2.62 | 2.36 | 3.43 | 3.02 | 2.71 | 2.48 | 2.20 | 2.00 |
| first-stage CM to 1 % (ns) | 854 | 735 | 643 | 1139 | 979 | 857 | 597 | 513 | 450 |
| CMFB loop gain (dB) | 12.6 | 12.5 | 12.5 | 13.5 | 13.3 | 13.3 | 11.7 | 11.7 | 11.7 |
| least VDS - vdsat (mV) | 39 | 55 | -37 | 50 | 70 | 9 | 30 | 13 | -78 |

Against the study's simulation (which had no damping capacitors, typical passives and an ideal common-mode loop), the equations give 54.94 dB at ff 85 C against the study's 53.0 dB (both with the PMOS gm/gds held at 50), 58.42 against 58.1 dB at ss -40 C, and 0.865 to 0.981 mA against 0.87 to 0.99 mA. The 1.9 dB at ff 85 C is a listed miss, because the study's cascode bias is not known. With its damping capacitors, kit capacitors at their corners and the currents its mirrors give, the study's OTA reaches only 47.7 to 54.2 degrees of phase margin and settles in up to 12.0 ns at ss 85 C. The GBW proof below agrees with the phase margin within 1.7 degrees at its three corners, and the settling proof with the settling within 2.5 % at five corners. The design review lists what the predictions show (EQ-1 to EQ-5): the study's sizes miss the phase margin and settling rows, the cascode leaves saturation at 85 C, the damped common-mode loop has a slow tail, and beta at 10 kHz is 0.20 to 0.27 where the study measured 0.38 to 0.42.

The review of the body connections (design review, G-1 to G-6) also simulated the study's OTA in its own runs, with the architecture's Cc of 0.225 pF, an 870 ohm Rz and the 0.1 pF damping capacitors. It found 49 to 56 degrees of phase margin, which agrees in direction with EQ-2. At 18.55 um the second stage has 1/gm2 of about 290 to 390 ohm, not the 150 to 230 ohm that the architecture quotes for Rz, and the equations give 270 to 410 ohm. No fixed cascode bias was best at both ff 85 C (0.72 to 0.76 V) and ss 85 C (0.86 V or more), which supports the tracking bias of EQ-3.

## GBW proof

`make proof-gbw` runs `python3 -m siegm.proof gbw`, and CI runs it with every build. The study's case is sized by the design procedure, its netlist rendered, and an ngspice AC run places it in the integration-phase network (kit cap_cmim for Cs, Ci, the next stage's Cs and the CMFB sense capacitor, a 200 ohm phase-2 switch). Each input is held at vcmi by a 1 GH inductor and a 0.25 V level shift from the opposite output, and cmfb follows the unity-gain CMFB law around a diode replica of one finger of the PMOS load, which carries that finger's share of the second stage at the simulated corner. The deck stops with an error when the input common mode is more than 20 mV from vcmi (design review, finding 1). A differential Tian probe at both outputs gives the loop gain T from a voltage-injection and a current-injection run, and beta from the first run as V(inn) / V(fbp), so A = T / beta.

| figure | from the simulation | judged |
|---|---|---|
| GBW | abs(A) f at 10 MHz | within 15 % |
| crossover | abs(T) = 1 | within 15 % |
| beta at 10 kHz and at the crossover | abs(V(inn) / V(fbp)) | within 10 % |
| DC gain | abs(A) at 10 kHz | printed |
| phase margin | 180 + the phase of T at the crossover | printed |
| second pole | the phase of A at -135 degrees | printed |

The proof is judged at tt 27 C and printed at ss 85 C and ff -40 C. The probe's sign convention is held by tests/test_gbw.py against an amplifier of known loop gain in ngspice. From the run at commit 7940754:

| corner | figure | predicted | simulated | error |
|---|---|---|---|---|
| tt 27 | input and output common mode | | 0.350 and 0.600 V | |
| tt 27 | GBW (MHz) | 369.8 | 366.5 | +0.9 % |
| tt 27 | crossover (MHz) | 169.2 | 173.3 | -2.4 % |
| tt 27 | beta 10 kHz | 0.2282 | 0.2299 | -0.7 % |
| tt 27 | beta crossover | 0.5313 | 0.5434 | -2.2 % |
| tt 27 | DC gain (dB) | 61.09 | 61.05 | +0.04 dB |
| tt 27 | phase margin (deg) | 50.9 | 52.52 | -1.6 deg |
| tt 27 | second pole (MHz) | 188.5 | 201 | -6.2 % |
| ss 85 | input and output common mode | | 0.349 and 0.599 V | |
| ss 85 | GBW (MHz) | 287.7 | 285.1 | +0.9 % |
| ss 85 | crossover (MHz) | 134.1 | 137.0 | -2.2 % |
| ss 85 | beta 10 kHz | 0.2693 | 0.2714 | -0.8 % |
| ss 85 | beta crossover | 0.5462 | 0.5578 | -2.1 % |
| ss 85 | DC gain (dB) | 59.02 | 58.98 | +0.04 dB |
| ss 85 | phase margin (deg) | 51.26 | 52.78 | -1.5 deg |
| ss 85 | second pole (MHz) | 152.1 | 161.5 | -5.8 % |
| ff -40 | input and output common mode | | 0.350 and 0.600 V | |
| ff -40 | GBW (MHz) | 499.4 | 495.2 | +0.9 % |
| ff -40 | crossover (MHz) | 222.5 | 228.7 | -2.7 % |
| ff -40 | beta 10 kHz | 0.2017 | 0.2031 | -0.7 % |
| ff -40 | beta crossover | 0.5119 | 0.5245 | -2.4 % |
| ff -40 | DC gain (dB) | 62.12 | 62.08 | +0.04 dB |
| ff -40 | phase margin (deg) | 50.16 | 51.87 | -1.7 deg |
| ff -40 | second pole (MHz) | 240.6 | 257.5 | -6.6 % |

The GBW, crossover and both betas agree within 3 % at all three corners. The phase margin is predicted 1.5 to 1.7 degrees low and the second pole 6 % low, and the DC gain with the tables' conductances within 0.04 dB. Until commit 7940754 the replica carried its share at the case's own corner, so at ss 85 C and ff -40 C the outputs sat 8 to 9 mV off vcmo, the inputs off vcmi with them, and the DC gain read 0.25 dB apart. The first run of the proof, before the three changes to the model above, read beta at 10 kHz 20 % high, the GBW 14 % high and the phase margin 6.6 degrees high at tt 27 C.

## Settling proof

`make proof-settling` runs `python3 -m siegm.proof settling --jobs N`, and CI runs it with every build. Each OTA case is sized by the design procedure and its netlist rendered, and an ngspice transient places it in the integration phase: kit cap_cmim for Cs, Ci, the next stage's Cs and the CMFB sense capacitors at the paired passive corner, the wiring capacitors that the equations count (on each summing node, first-stage output and output), a 200 ohm switch on the input plate of each Cs, and cmfb under the unity-gain CMFB law around the replica. A switch through the 0.25 V level shifts holds the inputs at vcmi for the operating point and opens at 0.5 ns, because the inductors of the AC benches would stall a transient. The deck stops when the input common mode is more than 20 mV from vcmi. Cs holds a differential sample of the step times Ci/Cs, and at 1 ns its plates return to vcmo over 50 ps. The 0.5 V step and a 5 mV step run at tt 27 C, ss 85 C, ss -40 C, ff -40 C and ff 85 C, each at 10 ps steps and again at 5 ps, one thread per ngspice run. The deck integrates by Gear's method with reltol 1e-5, abstol 1 pA and vntol 0.1 uV. With the trapezoidal rule the optimiser's design broke into a numerical oscillation 59 ns into its run at tt 27 C, and an abstol of 10 fA stalled Newton in its leakage currents (8184 time points for its first 3 ns). The study's 0.5 V step at tt 27 C settles 0.4 ps later by Gear's method.

Before a run is judged, the bench is checked. The output's final change must lie within 1 % of Cs/Ci (kit capacitors at the corner) times the sample, and the run at half the time step within 2 % of the settling time; either miss stops the proof. The settling time is the last exit of the 0.1 % band around the mean of the last 5 ns of the 61 ns run, after the edge. The proof fails when a prediction misses the transient by more than 10 % for either step at any corner. A run that still misses once the model has been mended as far as it can be explained is printed as a listed miss with its reason and figures, and does not fail the proof. The steered time and the wrong-way move are printed beside each run.

The cases are the study's (tests/cases/ota/study.toml), a point of the hand-guided search (tests/cases/ota/search.toml: tail 160 uA, 150 uA a side, Cc 0.58 pF, Rz 2.2 kohm, pair and second stage at L = 0.35 um and gm/ID 15 and 8.5) and the optimiser's design (design/miller_ota.toml). From the run at commit 7940754:

| case | corner | step | predicted (ns) | simulated (ns) | error | steered, predicted and simulated (ns) | wrong way, predicted and simulated (mV) |
|---|---|---|---|---|---|---|---|
| study | tt 27 | 0.5 V | 9.541 | 9.740 | -2.0 % | 1.50, 1.66 | 189.8, 203.0 |
| study | tt 27 | 5 mV | 8.783 | 8.813 | -0.3 % | | |
| study | ss 85 | 0.5 V | 12.045 | 12.247 | -1.7 % | 1.71, 1.86 | 199.3, 210.6 |
| study | ss 85 | 5 mV | 11.153 | 11.176 | -0.2 % | | |
| study | ss -40 | 0.5 V | 7.339 | 7.408 | -0.9 % | 1.77, 1.85 | 194.1, 209.7 |
| study | ss -40 | 5 mV | 7.696 | 7.695 | 0.0 % | | |
| study | ff -40 | 0.5 V | 7.336 | 7.513 | -2.4 % | 1.34, 1.46 | 178.9, 194.2 |
| study | ff -40 | 5 mV | 6.671 | 6.674 | 0.0 % | | |
| study | ff 85 | 0.5 V | 10.340 | 10.572 | -2.2 % | 1.37, 1.51 | 182.5, 194.4 |
| study | ff 85 | 5 mV | 11.505 | 11.596 | -0.8 % | | |
| search | tt 27 | 0.5 V | 5.522 | 5.538 | -0.3 % | 1.41, 1.28 | 216.2, 229.6 |
| search | tt 27 | 5 mV | 5.062 | 5.203 | -2.7 % | | |
| search | ss 85 | 0.5 V | 7.855 | 8.140 | -3.5 % | 1.56, 1.35 | 227.1, 238.1 |
| search | ss 85 | 5 mV | 6.561 | 6.517 | +0.7 % | | |
| search | ss -40 | 0.5 V | 8.810 | 8.744 | +0.8 % | 1.61, 1.45 | 219.3, 235.4 |
| search | ss -40 | 5 mV | 7.882 | 7.910 | -0.3 % | | |
| search | ff -40 | 0.5 V | 5.487 | 5.365 | +2.3 % | 1.23, 1.15 | 203.5, 219.5 |
| search | ff -40 | 5 mV | 4.659 | 4.594 | +1.4 % | | |
| search | ff 85 | 0.5 V | 8.282 | 6.807 | +21.7 %, listed miss | 1.25, 1.13 | 210.7, 222.1 |
| search | ff 85 | 5 mV | 7.694 | 7.769 | -1.0 % | | |
| design | tt 27 | 0.5 V | 6.383 | 6.317 | +1.0 % | 1.58, 1.56 | 184.7, 198.9 |
| design | tt 27 | 5 mV | 5.108 | 5.072 | +0.7 % | | |
| design | ss 85 | 0.5 V | 6.777 | 6.970 | -2.8 % | 1.71, 1.62 | 195.3, 207.5 |
| design | ss 85 | 5 mV | 5.964 | 5.962 | 0.0 % | | |
| design | ss -40 | 0.5 V | 7.768 | 6.505 | +19.4 %, listed miss | 2.12, 2.01 | 190.1, 207.9 |
| design | ss -40 | 5 mV | 6.809 | 6.794 | +0.2 % | | |
| design | ff -40 | 0.5 V | 5.498 | 5.535 | -0.7 % | 1.53, 1.51 | 171.4, 188.7 |
| design | ff -40 | 5 mV | 5.945 | 5.937 | +0.1 % | | |
| design | ff 85 | 0.5 V | 6.549 | 6.726 | -2.6 % | 1.30, 1.25 | 176.5, 188.7 |
| design | ff 85 | 5 mV | 5.491 | 5.502 | -0.2 % | | |

Every run's final change lay 0.29 to 0.62 % below Cs/Ci times the sample, as the finite loop gain gives, and the runs at 5 ps steps settled within 1 ps of those at 10 ps. The 5 mV steps agree within 2.7 %, which holds the linear network. The 0.5 V steps of the study agree within 2.4 % and read slightly fast. The model steers the pair 0.08 to 0.16 ns less than the transient on the study and up to 0.21 ns more on the other two cases, and its wrong-way move is 5 to 9 % small.

Two runs miss, each by the same mechanism. The first is the 0.5 V step of the search case at ff 85 C. Its ring has a trough near 8 ns at 0.40 mV in the transient and 0.58 mV in the model, against a band of 0.50 mV, so the transient's last exit comes half a period earlier. The model's error there is 0.17 mV, 0.03 % of the step. A settling time read as the last exit of a band jumps by half a period when a trough or peak crosses the band's edge, and no model avoids that near the edge. The second is the design's 0.5 V step at ss -40 C, whose trough near 7.7 ns lies at 0.38 mV in the transient and 0.49 mV in the model, so the model's last exit comes 1.26 ns later. There the model's ring is also about 30 % higher than the transient's from its first peak on (15.0 against 11.6 mV at 4.5 ns), which the other runs do not show and which we have not explained. The optimiser holds the ring's envelope rather than the last exit (see Optimiser).

Before this model, the settling of the study's case was predicted 6 to 11 % long against the same transients (a slew rate twice too high and a linear part 16 to 20 % slow, which cancelled in the 0.5 V step), and the 5 mV steps 16 to 20 % long (design review, T1 and T2).

## Optimiser

`python3 -m siegm.optimise` (`make optimise`) sizes miller_ota for the least supply current that meets the optimiser's targets at every corner, and writes design/miller_ota.toml, a case file that says in its first line that it is generated and by which command. The network, supply and bias references are those of the study's case. The variables are the tail and second-stage currents, Cc, Rz, the damping capacitor, gm/ID and L of the pair, the tail, the cascode, the second stage and its PMOS load, L of the bottom loads, and x_v as a share of the first-stage output (the second stage's VGS), so that the cascode never starts without room. Every L is a grid length.

| target | figure | bound | scale |
|---|---|---|---|
| DC gain, PMOS gm/gds held at 50 | dc_gain_db | at least 53 dB | 1 dB |
| phase margin | phase_margin_deg | at least 65 degrees | 1 degree |
| settling of the 0.5 V step, envelope | settle_envelope_ns | at most 8.0 ns | 0.25 ns |
| swing | swing_vpp | at least 1.1 Vpp | 0.05 V |
| offset, 3 sigma | offset_3sigma_mv | at most 4.5 mV | 0.25 mV |
| every device in saturation | headroom_least_mv | at least 0 mV | 10 mV |
| first-stage common-mode loop damped (design review, EQ-1) | cm_damping | at least 0.7 | 0.1 |

`--with-noise` adds the noise row (20 uVrms), and `--dc-gain-db` another gain target. Each figure comes from predict with every passive at its paired corner. The search starts at four corners (ff 85 C, ss 85 C, ss -40 C and ff -40 C), and a corner where the result misses joins them before the polish runs again.

- A TPE search (optuna, seed 20261221, 40 trials, multivariate) runs over every variable, with each target as a constraint. Its first trial is tests/cases/ota/start.toml, the search case with the bottom loads at 2 um, the second stage at gm/ID 8 and 0.35 um, the cascode at gm/ID 18 and x_v at 0.55 of the first-stage output, which a grid over those four found to miss settling alone. A trial that already misses a target of the operating point or the loop skips the step, which halves the search's time.
- SLSQP then polishes the tail and second-stage currents, Cc, Rz, gm/ID of the pair, cascode and second stage and x_v from the best trial (and from the next one if the first finds nothing), with the lengths held, in 12 steps. Each target at each corner is a constraint of its own, kept 0.05 of its scale inside, because the worst of several corners has a kink wherever the worst one changes, and SLSQP's finite differences then pointed the wrong way. The best point that meets every target is kept.
- Settling is held by the envelope time of the Settling section. With the last exit, or with the worst corner of each target as one constraint, the polish lowered the current while settling grew, and never met the targets.
- A specification that no design meets ends with an error that names the binding target, the figure and corner of the least violating candidate, and writes nothing. `--compare` writes nothing and fails unless the result equals the committed file. CI runs it.
- The command keeps OpenBLAS to one thread. With two threads (CI's two cores) the polish ended on another design, 0.6857 against 0.6845 mA, because the sums come in another order; with one thread on two cores it gave the committed file again.

From `python3 -m siegm.optimise` at commit 7940754 (about 20 minutes on one core, the 50 mV polish included):

| figure | value |
|---|---|
| supply current | 0.6845 mA, greatest at ff 85 C |
| DC gain | 54.62 dB at ff 85 C (margin 1.62 dB) |
| phase margin | 65.10 degrees at ff -40 C (0.10) |
| settling, envelope | 7.975 ns at ss -40 C (0.025 ns) |
| swing | 1.418 Vpp at ff 85 C (0.32 V) |
| offset, 3 sigma | 3.49 mV at ff 85 C (1.01 mV) |
| least VDS - vdsat | 0.03 mV at ff -40 C |
| first-stage common-mode damping | 1.54 at ff 85 C |
| noise (printed) | 32.2 uVrms at ff 85 C |
| tail, second stage | 149.9 uA and 196.4 uA a side (at tt 27 C) |
| Cc, Rz, damping | 0.647 pF, 1544 ohm, 0.189 pF |
| pair, cascode, second stage, PMOS load, tail | gm/ID 17.3 at 0.35 um, 19.3 at 0.25 um, 8.78 at 0.25 um, 10.5 at 1 um, 5.66 at 1 um |
| bottom loads | 1 um |

The design sits on four targets at once, as a least-current design does. A margin of 50 mV on every device was not met: the same polish with that target reached 0.4 mV in 12 steps, so its cost in current is not known from this run (the architecture's estimate is about 1.6 times the second stage's current). The noise row is missed by 12 uVrms, as expected below 2 mA (siegm architecture, section Noise and capacitor size).

### Design proof

`make proof-design` runs `python3 -m siegm.proof design --jobs N`: the committed design in the GBW proof's AC deck and in the settling proof's transient at all nine corners, with the optimiser's targets on the simulated figures (53 dB, 65 degrees, 8.0 ns) and its predictions held to 1 dB, 3 degrees, 15 % in GBW and 10 % in settling. A prediction that still misses is a listed miss. From the run at commit 7940754:

| corner | DC gain, predicted and simulated (dB) | phase margin (deg) | GBW (MHz) | settling (ns) |
|---|---|---|---|---|
| tt -40 | 59.81, 59.80 | 65.43, 67.96 | 331.5, 324.3 | 6.128, 6.103 |
| tt 27 | 58.61, 58.58 | 68.94, 71.21 | 281.9, 276.8 | 6.383, 6.317 |
| tt 85 | 56.74, 56.71 | 70.15, 72.14 | 248.1, 244.1 | 7.101, 7.093 |
| ss -40 | 59.92, 59.90 | 65.93, 68.50 | 294.9, 288.5 | 7.768, 6.505 (+19.4 %, listed miss) |
| ss 27 | 58.69, 58.65 | 69.60, 71.88 | 249.4, 245.3 | 6.822, 6.394 |
| ss 85 | 56.83, 56.80 | 71.06, 73.07 | 219.1, 215.9 | 6.777, 6.970 |
| ff -40 | 59.79, 59.78 | 65.10, 67.61 | 378.2, 369.7 | 5.498, 5.535 |
| ff 27 | 58.56, 58.53 | 68.06, 70.31 | 322.4, 316.2 | 5.920, 5.982 |
| ff 85 | 56.56, 56.53 | 68.86, 70.82 | 283.7, 278.7 | 6.549, 6.726 |

The simulated design meets every target at every corner: DC gain 56.5 to 59.9 dB (the tables' conductances; the target reads the PMOS gm/gds held at 50), phase margin 67.6 to 73.1 degrees, settling 5.5 to 7.1 ns with the ideal 200 ohm switch. That leaves 2.9 ns of the specification's 10 ns for the real switches, the switched-capacitor CMFB and extraction, against a budget of 2.0 ns. The DC gain is predicted within 0.04 dB and the GBW within 2.3 %. The phase margin reads 2.0 to 2.6 degrees low, inside the 3 degree limit, so the design has that much more margin than its target. The settling at ss -40 C is the listed miss of the settling proof.

## Capacitance matching

siegm.capmatch finds the width of the input_pair pair that gives the least sensor-referred noise for a sensor case, with every other size of design/input_pair.toml fixed (reference thesis, section 3.1.3, equations 3-18 and 3-22).

```
python3 -m siegm.capmatch tests/cases/sensors/thesis.toml [--wiring-ff 14.4] [--corner ff_m40] [--l-um 0.2] [--current-ua 150]
```

The tool biases the whole block from the tables at each width: the tail and bleed mirrors from ibias, the pair at its drain current and a tail node of the input common mode minus its VGS, and each load at the pair current less the bleed. The input noise with the gates held is that of both pair devices (thermal and flicker) and of the loads and bleed devices through 1/gm1, as the noise row's testbench reads it. The bleed is drawn with 12 um fingers, wider than the tables, so the tool looks it up in fingers of 5 um or less (design review, F-3).

| sensor case | document | 2Cs + Cp | modulation |
|---|---|---|---|
| tests/cases/sensors/thesis.toml | reference thesis, section 3.1.3 | 2 x 20 + 100 fF = 140 fF | 1 MHz |
| tests/cases/sensors/array_2018.toml | 2018 dissertation, sections 2.3.2 (Table 2.2) and 2.5, one input of the half array | 28 x (2 x 3.43 + 13.22) fF = 562.2 fF | 625 kHz |
| tests/cases/sensors/small.toml | our own small sensor, W_opt above 3-23 | 2 x 2 + 30 fF = 34 fF | 1.5 MHz |
| tests/cases/sensors/small_step.toml | our own small sensor, W_opt just past a finger step | 2 x 5 + 31 fF = 41 fF | 2 MHz |

Each value carries its unit (aF to nF, Hz to GHz). A case that lacks a key, holds a value that is not a number and a unit, a value that is not above zero or an unknown unit fails with one line that names the file and the key.

### Which capacitance sets the noise

The sensor's signal reaches each gate through the divider 2Cs / (2Cs + Cp + Cgs + Cgb + Cgd + wiring). With the gates fed only through capacitances, the output feeds back to each gate through Cgd. That feedback divides the sensor's signal and the pair's own drain noise by the same factor, 1 + Av Cgd over the gate node's capacitance, so the sensor-referred noise is the gates-held input noise times (2Cs + Cp + Cgs + Cgb + Cgd + wiring) / 2Cs, whatever the gain. The pin shows a signal Cgs + Cgb + (1 + Av) Cgd, which the capacitance_match row measures, but that Miller part does not set the noise.

The architecture and design review finding 4 had put the pin capacitance into the noise. The noise-sweep proof below showed that form 5 to 6 steps of 15 % below the simulated optimum, and the earlier sweep of the input_pair note, which multiplied the noise of the gates-held testbench by the pin capacitance, counted the Miller part twice and put the optimum at 39 um. A fresh review reproduced the cancellation in closed form and in its own runs (design review, rows K-1 to K-7). The tool now minimises with the gate's own capacitance and prints the pin form beside it.

For each case the tool prints W_opt with its finger count, the least noise of the neighbouring counts, eta at the gate ((Cgs + Cgb + Cgd + wiring) / (2Cs + Cp)), W by equation 3-26 written with that capacitance, the thesis form of 3-26 with Cgs + Cgd alone at the same eta, the bounds of equations 3-23, 3-33 and 3-36, where W_opt lies against them and why, W_opt over the bound split into factors, the loaded gain, eta at the pin, the optimum the pin form would give, and the widest pair whose pin capacitance stays within the capacitance_match row. The bounds take (Cgs + Cgd) / W of the tables at the bias in place of 2/3 Cox L + 2 Cox Lov, and 3-36 then equals 3-23.

At tt 27 C, from `python3 -m siegm.capmatch` on each case at commit 406e8fd, with `--wiring-ff 14.4` for the second column and `--wiring-ff 14.4 --corner ff_m40` for the figure in brackets:

| figure | thesis sensor | thesis sensor, 14.4 fF wiring | 2018 array half |
|---|---|---|---|
| W_opt | 98.52 um | 105.02 um | 255.50 um |
| sensor-referred noise, predicted | 15.78 nV/rtHz | 16.63 nV/rtHz | 8.53 nV/rtHz |
| eta at the gate | 0.886 | 1.038 | 0.509 |
| W by 3-26 at the gate, thesis form | 98.52, 109.43 um | 105.02, 129.79 um | 255.50, 291.89 um |
| thermal bound 3-33, flicker bound 3-23 | 41.18, 123.55 um | 41.68, 125.05 um | 191.19, 573.57 um |
| loaded gain, eta at the pin | 4.352, 2.170 | 4.389, 2.415 | 4.807, 1.411 |
| optimum of the pin form | 40.85 um | 43.51 um | 124.80 um |
| widest pair in the capacitance row | 45.42 um | 40.86 um (38.51 um at ff -40 C) | 181.59 um |

Every W_opt lies between its thermal and flicker bounds, and the thesis sensor at 1 MHz sits near the flicker bound, where equation 3-24 puts eta at 1. Every W_opt also breaks the capacitance_match row at the pin, so for input_pair the row bounds the width (input_pair note, section Width by capacitance matching).

### Finger counts

The pair is drawn in the fewest even count of fingers of at most 5 um, so n fingers cover the widths above 5(n - 2) um and up to 5n um. At one width, two more fingers lower the predicted noise by a few tenths of a percent, so the noise steps down at each step of the count and W_opt can sit on one. The tool prints the count of W_opt and the least noise within the count below, and within the count above when that step is the nearer by ratio. From the same runs at commit 406e8fd, with the small sensors run as `python3 -m siegm.capmatch tests/cases/sensors/small.toml` and `small_step.toml`:

| case | W_opt | count below | count above |
|---|---|---|---|
| thesis sensor | 98.52 um, 20 fingers, 15.776 nV/rtHz | 18: 90.00 um, +0.13 % | 22: 100.00 um, +0.01 % |
| thesis sensor, 14.4 fF wiring | 105.02 um, 22 fingers, 16.628 nV/rtHz | 20: 100.00 um, +0.03 % | 24: 110.00 um, +0.05 % |
| 2018 array half | 255.50 um, 52 fingers, 8.525 nV/rtHz | 50: 250.00 um, -0.02 % | 54: 260.00 um, +0.03 % |
| small sensor | 24.76 um, 6 fingers, 70.936 nV/rtHz | 4: 20.00 um, +1.15 % | 8: 30.00 um, -0.04 % |
| small sensor at a step | 30.00 um, 8 fingers, 28.245 nV/rtHz | 6: 27.77 um, +0.22 % | |

The small sensor at a step has W_opt just past the step from 6 to 8 fingers, and the least of 6 fingers lies 7 % narrower for 0.22 % more noise. For the array and the small sensor the least of a neighbouring count lies 0.02 % and 0.04 % below W_opt's own figure, so the search does not always end in the quietest count. Differences this small lie well inside the tool's 1 to 4 % against ngspice. The noise-sweep proof's deck (proof.sweep_noise at these widths, tt 27 C, commit 406e8fd) puts the least of 6 fingers 0.11 % above W_opt (28.872 against 28.841 nV/rtHz), and the small sensor's 8-finger pair at 30 um 0.11 % above its W_opt (74.082 against 73.999 nV/rtHz), where the tool has it 0.04 % below. Either count will do.

Two faults of the search were mended with this. The bias cache keyed a width by its value rounded to 1e-9 um, so a width just below a step could take the bias of one just past it. A sensor of 3 fF, 20 fF and 2 MHz then got W_opt 20.00 um in 4 fingers with the noise of 6 fingers (siegm.capmatch.optimum at commit 5f1be42). The count is now part of the key. The golden sections could also close on a step from its noisier side, so the search now keeps the least value it has evaluated. With the lookup of that time, before commit d6ffd53, that moved the array's W_opt from 239.99 to 240.00 um and the pin form with wiring from 43.83 to 43.84 um.

### Why W_opt crosses a bound

With the input noise falling as W^-n and the gate's own capacitance C = Cgs + Cgb + Cgd growing by C' = dC/dW, the noise is least where

```
W = n (2Cs + Cp + wiring) / (2 C' - n C/W)
```

With n = 1, no wiring and C' = C/W = (Cgs + Cgd)/W this is 3-23, and with n = 1/2 it is 3-33. The tool takes n, C/W and C' at W_opt in its finger count, from widths 1 % either side, and splits W_opt over the bound into five factors, one change at a time: the wiring, Cgb, C' against C/W, n against the bound's law, and what is left, which is the finger step. It names every factor that moves W_opt past the bound by more than 1 %, the strongest first. The wiring's factor is (2Cs + Cp + wiring) / (2Cs + Cp), so it is named only when there is wiring.

The tool used to put a W_opt above 3-23 down to the wiring or to the loads' and bleed's noise falling faster than the flicker law. Neither holds for the small sensor, which crosses 3-23 by 7 % with no wiring. From `python3 -m siegm.capmatch tests/cases/sensors/small.toml` (with `--wiring-ff 10` for the second column) and the runs above, all at commit 406e8fd:

| factor | small sensor | small sensor, 10 fF wiring | small sensor at a step | thesis sensor |
|---|---|---|---|---|
| W_opt, 3-23 | 24.76, 23.08 um | 34.09, 24.52 um | 30.00, 28.97 um | 98.52, 123.55 um |
| wiring | 1.000 | 1.294 | 1.000 | 1.000 |
| Cgb | 0.938 | 0.930 | 0.933 | 0.900 |
| C' against C/W (fF/um) | 1.345 (1.369, 1.571) | 1.402 (1.277, 1.491) | 1.383 (1.307, 1.517) | 1.394 (1.081, 1.259) |
| n against 1 | 0.850 (0.930) | 0.824 (0.918) | 0.757 (0.882) | 0.635 (0.807) |
| finger step | 1.000 | 1.000 | 1.060 | 1.000 |
| W_opt over 3-23 | 1.073 | 1.390 | 1.035 | 0.797 |

What moves W_opt past 3-23 is the gate capacitance growing more slowly than W. At a fixed current a wider pair runs nearer weak inversion (gm/ID 14.7 and VGS - Vth about 68 mV at the small sensor's W_opt), and its Cgs per width falls, 1.029 fF/um on average but 0.815 fF/um at the margin. Cgd, mostly overlap, stays at 0.44 fF/um. The input noise falls more slowly than W^-1 and pulls W_opt back. Only the pair's flicker noise falls faster (W^-1.15, as its coefficient falls with VGS), while the pair's thermal noise falls as W^-0.42 and the loads and bleed devices through 1/gm1 as W^-0.61 to W^-0.72. These figures come from capmatch.bias_point at W_opt and 1 % either side in 6 fingers, at commit 406e8fd. A sensor therefore crosses 3-23 when flicker noise holds n near 1. The thesis sensor has a capacitance factor as large (1.394) but n = 0.807, and stays at 0.80 of 3-23.

We checked the figures behind this in ngspice at tt 27 C, through the study's bench runner with the pair in 6 fingers, at commit 406e8fd. op.sp at the small sensor's W_opt and 5 % either side gives C' = 1.372 against C/W = 1.573 fF/um, where the tool has 1.369 and 1.571. noise.sp at 1 MHz at the same widths gives n = 0.984, where the tool has 0.980. The noise-sweep proof's deck from 20.5 to 29.5 um in 1 um steps puts the simulated least at 25.5 um (73.997 nV/rtHz), above the 23.08 um of 3-23.

### Bias point against the operating-point bench

A test pins the tool's bias of input_pair, with the design file's pair, to op.sp at tt 27 C within 3 %, run through the study's bench runner with one ngspice thread. A second test checks that op.sp still drives the design file's reference current and input common mode, as it sets both itself. The figures come from capmatch.bias_point and from op.sp through study.run_bench, as the test calls them, and the last column from bias_point with its reference current halved in memory by a scratch pytest plugin, all at commit 406e8fd:

| figure | tool | op.sp | tool with half the reference current |
|---|---|---|---|
| ID1 | 146.08 uA | 145.97 uA | 76.66 uA |
| gm1 | 2.361 mS | 2.360 mS | 1.494 mS |

Half the reference current moves the gates-held noise at 34 um only from 7.72 to 7.82 nV/rtHz, inside the 3 % of the noise-row test, and it leaves the gain test passing. The bias test fails on it at ID1, 47.5 % low, and the test of the pair at 34 um fails at the pin capacitance, 97.3 fF against 104.3 fF. The tests of the small sensor's crossing of 3-23 and of the finger step fail on it as well. This section used to count that pin test as passing. It did pass, but only because pytest.approx adds an absolute tolerance of 1e-12, which covers any capacitance in farads and any noise in V/rtHz, so the pin, gate capacitance and noise checks could not fail. They now hold their relative bounds alone.

### Noise-sweep proof

`make proof-noise` runs `python3 -m siegm.proof noise --jobs 2`, and CI runs it with every build. For each sensor case the tool's W_opt is found, and ngspice runs input_pair at widths in geometric 15 % steps around it, four on each side, with every other size of the design file fixed. Each input sits behind 2Cs from a differential drive of +-vsig and Cp to ground, biased at the input common mode through a 1 GH inductor, and .noise refers the output noise to vsig at the case's modulation frequency (siegm/templates/input_pair_sensor_noise.sp.j2). The tool's figure is referred the same way, (2Cs + Cp + Cgate) / 4Cs. When the least noise lies at an end, the sweep grows by four steps on that side, three times at most, and then the proof fails. The proof fails when the least simulated noise lies more than one step from W_opt. One thread runs each ngspice run, and `--jobs` runs that many at once.

From `python3 -m siegm.proof noise --jobs 2` at commit 406e8fd (tt 27 C), which ended in PASS for both cases:

| step from W_opt | thesis sensor W | simulated | 2018 array W | simulated |
|---|---|---|---|---|
| -4 | 56.33 um | 16.861 nV/rtHz | 146.08 um | 9.035 nV/rtHz |
| -3 | 64.78 um | 16.543 | 168.00 um | 8.842 |
| -2 | 74.49 um | 16.313 | 193.20 um | 8.706 |
| -1 | 85.67 um | 16.174 | 222.18 um | 8.630 |
| 0 | 98.52 um | 16.131 (least) | 255.50 um | 8.612 (least) |
| +1 | 113.29 um | 16.186 | 293.83 um | 8.654 |
| +2 | 130.29 um | 16.349 | 337.90 um | 8.758 |
| +3 | 149.83 um | 16.626 | 388.59 um | 8.927 |
| +4 | 172.31 um | 17.027 | 446.88 um | 9.166 |

Both least noises lie at W_opt, and the predicted noise there is 2.2 % (thesis) and 1.0 % (array) below the simulated. The minimum is flat, and the thesis sensor stays within 0.4 % of its least noise from 86 to 113 um. The proof does not cover the gate-current noise of the pair, which the review found at 22 % of the noise power at ff -40 C (K-4), nor a noisy bias network for the sense nodes (K-7).
