Design review
=============

siegm sizes and builds the switched-capacitor loop-filter integrator of an
electromechanical delta-sigma accelerometer and the capacitance-matched input
pair of its capacitive front end, on IHP SG13G2 at 1.2 V. It consists of a
Python sizing tool and three analog blocks: input_pair, the two-stage Miller
OTA miller_ota, and sc_integrator, which contains miller_ota, the switch-based
CMFB, the sampling switches and the capacitor array. The design is described
in the siegm architecture.

The architecture went through two reviews before any part of the integrator
was built. In the first, three reviewers who had no part in the architecture
read the requirements and the architecture. Each looked for one kind of
failure across the whole design: ordinary operation, limits and mode changes,
and budgets. They worked from closed-form estimates and a small numpy model of
the loop. Duplicate findings were merged into the 13 below, the architecture
was changed for each of them, and no requirement was eased. By the same
estimates, the first review found no fault in the polarity of the output
common-mode loop, the start-up of the CMFB, the phase margin, the supply
current, the area or the planted faults.

The second review was a review by reading of the architecture and the
specification. It found three cases, numbered R2-1 to R2-3, all in the
common-mode and mismatch behaviour of miller_ota and sc_integrator. Nothing was
simulated for it.

Every figure in the failing-case column of the findings table is an estimate
of the review that raised it. No run of this project produced those figures.

Project state
-------------

Only input_pair is built. It has its design file (``design/input_pair.toml``),
a rendered schematic, a layout and four ngspice benches:

- ac, with the figures gain_vv (signed), f3db_mhz, cin_ratio of each pin
  and cin_split
- noise, with vn_nv
- supply, with idd_ua
- offset, with vos_mv

The command ``signoff run signoff/input_pair.toml`` runs DRC, LVS and
extraction, judges every row at nine corners on the extracted netlist, and
plants the fault inverted_inputs.

The input_pair rows are met on the extracted netlist at the nine corners,
and the gain also at 1.08 V and 1.32 V. Each load now sits in its own isolated
p-well with its body on its source, beside a PMOS current source that takes
about half of the pair current past it. The block reaches 3.275 V/V at the
worst corner and supply. The input_pair design note records the attempts and
the sizes.

The first two parts of the sizing tool are built (the sizing tool note): the
device tables over finger width, L, VGS, VDS, VSB and the nine corners, the
table of the kit's passives at their paired corners, the lookup, the bias
proof with its planted fault table_swap, and the design equations of
miller_ota with their hand checks. The equations size an OTA case at one
corner and predict it at all nine, and the design procedure renders the
OTA's netlist from kit devices. The GBW proof compares the predictions with
an ngspice AC run of that netlist in the integration-phase network. The
capacitance-matching tool gives the noise-optimal input_pair width for a
sensor case, and the noise-sweep proof compares it with ngspice.

Nothing else is built yet. This includes the sc_integrator netlist, the
miller_ota design file and its benches, the optimiser, the behavioural loop, the
layouts of the integrator and all views. The sc_integrator configuration
exists and prints each of its rows as pending. Where the findings table says
"step N", it names the step of the siegm architecture, section Order of work,
at which the test will be built.

Rows added for the second review
--------------------------------

All three cases of the second review concern parts that do not exist, so we
judge each of them "not built yet". We add the pending rows below now, with
the rule written into each row's reason. Finding 2 of the first review gets
its own row at the same time. The three spec rows are the project's own rows
in the sc_integrator configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 18 40 12

   * - pending row
     - figure
     - rule
     - source
   * - sc_integrator:spec:cm_settling
     - cmstep.settle_ns
     - at most 12 ns, within one phase
     - R2-1
   * - integrator:netlist:cm_damping
     -
     - a capacitor across each averaging resistor of the first-stage
       common-mode loop
     - R2-1
   * - integrator:netlist:cmrr_psrr
     - cmrr.cmrr_db, psrr.psrr_db
     - both benches become commands over fixed-seed mismatch samples at each
       corner and print the worst ratio
     - R2-2
   * - sc_integrator:spec:output_cm
     - step.vocm_err_mv
     - settled output common mode minus vcmo, at most 20 mV in magnitude
     - R2-3
   * - integrator:netlist:cmfb_law
     -
     - the miller_ota benches drive cmfb with the real unity-gain law and the
       replica reference
     - R2-3
   * - sc_integrator:spec:vx_drift
     - step.vx_drift_mv
     - at most 1 mV
     - finding 2

We rate R2-1 medium. It is a common-mode effect that no binding row sees as
the benches stand, but it can disturb the integrator for several cycles, and
the fix is a small capacitor. R2-2 is medium because CMRR and PSRR are stretch
rows, although as written the two benches cannot fail. R2-3 is high because
the real integrator would fall below the binding swing row while the bench
still passes, and the error carries into the next integrator.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 22 20 18 14

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - 1
     - The miller_ota benches bias the PMOS pair at the output common mode.
     - high
     - With 1 TOhm feedback the inputs sit at 0.6 V, and the review estimates
       0.01 V of tail Vsd at ss -40 C. Every AC row is then judged at a bias
       the integrator never sees.
     - DC feedback through an ideal 1 GH inductor in series with a 0.3 V level
       shift. Each bench prints the input common mode and stops outside
       vcmi +- 20 mV.
     - step 6: the bench guard, and a test that renders a bench without the
       level shift and expects the stop.
     - open (not built yet)
   * - 2
     - The summing-node common mode is set by charge balance, not by vcmi.
     - high
     - With the phase-2 input plates at vcmi the summing nodes go to 0 V
       within about ten cycles. The review estimates a pair Vsd of 0.09 V at
       ss -40 C, which is triode.
     - The phase-2 input plates go to vcmo through transmission gates, with
       phi2db added. The step bench prints the summing-node drift over its
       last cycle.
     - step 7: step.vx_drift_mv at most 1 mV, and a negative case with
       vb = vcmi.
     - open (not built yet), pending row sc_integrator:spec:vx_drift
   * - 3
     - The input_pair gain falls below the 3.0 V/V row.
     - high
     - Sizing to gm1/gm3 = 3.3 ignores gds1, gds3 and the body effect of the
       loads. The review estimates 2.4 to 2.85 V/V at tt.
     - Size to the loaded gain (gm1/gm3 about 4.3 to 5) with a VSB axis in the
       tables, with PMOS diode loads as the alternative. Recheck the pair Vds
       at ss -40 C with the inputs at 0.75 V.
     - The gain row at nine corners after extraction, which runs now and is
       met (3.23 V/V at ff 85 C). step 4: the tool's loaded-gain prediction
       against ngspice within 15 %.
     - covered (gain row), open (not built yet) for the tool's prediction
   * - 4
     - eta and W_opt leave out the Miller part of Cgd.
     - medium
     - The review estimates that the pin sees 1.3 to 1.8 times the tool's
       Cgs + Cgd. The simulated optimum then lies 2 to 4 width steps below
       W_opt, and cin_ratio can pass 1.0.
     - The tool uses Cgs + Cgb + (1 + Av) Cgd plus wiring. The thesis form is
       kept as a closed-form check.
     - The capacitance_match row at nine corners. The noise-sweep proof
       (make proof-noise, in CI) showed the fix wrong for the noise: the
       Miller part divides the sensor's signal and the pair's noise alike,
       and the pin form put the optimum 6 steps (thesis sensor) and 5 steps
       (2018 array) below the simulated one. The tool now takes the gate's
       own capacitance for the noise and reports the pin form beside it
       (rows K-1 to K-7), tests/test_capmatch.py.
     - covered (capacitance_match row and noise-sweep proof), fix replaced
   * - 5
     - dc_gain is read as loop gain.
     - medium
     - Above the DC-feedback corner the probe reads beta A. The review
       estimates that a 53 dB OTA prints 48.2 dB at beta = 0.58.
     - dc_gain is A = T/beta at 10 kHz, with beta measured in the same run.
     - step 6: a test that A from the loop bench agrees with the slope of the
       swing bench at zero within 1 dB. The relation A = T/beta is in the
       equations, and tests/test_equations.py checks that T read alone lies
       8.4 dB below A at beta = 0.38 and 7.5 dB at 0.42.
     - open (the bench is not built yet)
   * - 6
     - The DC gain falls below 50 dB at ff and 85 C.
     - high
     - The review estimates 53 dB at tt but 49.3 to 50 dB at ff 85 C for a
       plain first stage. Tables at 27 C alone never show this.
     - The budget is held at ff 85 C with 3 dB of margin and PMOS gm/gds
       capped at 50, using cascoded first-stage loads, common-mode resistors
       of 1 MOhm or more and tables at nine corners.
     - step 5: the optimiser's worst-corner constraint. step 6: the dc_gain
       row at ff 85 C with its margin recorded.
     - open (not built yet)
   * - 7
     - A Boser-Wooley loop overloads the first integrator.
     - high
     - The review estimates first-integrator peaks of 1.36 Vref, which is
       2.7 Vpp at a 1 V full scale against the 1.0 Vpp row. Clipping there
       gives about 21 dB SNDR.
     - An input-feedforward loop with gains of 0.5 and Vref = 0.5 V
       differential, estimated to peak at 0.89 Vref. The model prints the
       peaks.
     - step 8: a test that the peaks stay within 90 % of the measured swing,
       and a negative case with the Boser-Wooley loop.
     - open (not built yet)
   * - 8
     - The SQNR figure and the SNDR cross-check were wrong.
     - medium
     - The review's model gives 75 dB by sinc3 and sine fit but 70 dB by an
       FFT of the bit stream, because sinc3 droops 11.8 dB at the band edge.
       A 1.5 dB agreement cannot hold.
     - Compare the fit with an FFT of the same decimated samples (within
       1 dB), and the ideal loop with 75 dB (within 2 dB).
     - step 8: both comparisons as tests.
     - open (not built yet)
   * - 9
     - The noise row lies below the kT/C floor, and .noise cannot see it.
     - medium
     - The review estimates 25 uVrms from 4kT/Cs/OSR alone against the
       20 uVrms row. A .noise run sees neither kT/C nor folded OTA noise.
     - noise.vn_uv is computed from the capacitor values and the OTA noise of
       a .noise run, folded by the sampling. The limit is kept, and meeting it
       needs Cs near 1 pF.
     - tests/test_equations.py: 4kT/Cs/OSR is 25.45 uVrms at 0.4 pF, 27 C
       and OSR 64, and the OTA's sampled noise is 17.34 uVrms at the
       budget's point. step 6: the noise bench command.
     - covered (closed form), open (the bench is not built yet)
   * - 10
     - The second pole falls short of 2.5 wu.
     - medium
     - With the device capacitances left out of C1 and the load, the review
       estimates that gm2 = 4.5 mS gives 1.9 to 2.2 wu and about 8.5 ns of
       settling at ss 85 C before the switches.
     - gm2 is sized with C1 and CL (4.9 mS at wu = 2 pi x 180 MHz). The CMFB
       refresh capacitors join the outputs in phase 1.
     - tests/test_equations.py: the Miller pole, zero and third pole by
       hand and against the exact two-node model, C1 and CL with the device
       capacitances. The GBW proof (make proof-gbw, in CI): the GBW within
       1 % and the second pole 6 % low against ngspice at tt 27 C, ss 85 C
       and ff -40 C. step 7: the settling row at every corner.
     - covered (GBW proof), open (settling row not built yet)
   * - 11
     - The table grid cannot serve switches, loads with body effect or
       corners.
     - medium
     - Switches and Rz at VDS = 0 fall off the grid. VSB = 0 hides gmb of the
       input_pair loads, and a 27 C grid hides ss -40 C.
     - The tables add VDS points at 0, 0.02 and 0.05 V, VSB at 0, 0.3 and
       0.6 V, and all nine corners.
     - tests/test_tables.py: a point just outside each axis (L, VGS, VDS,
       finger width, VSB) and an unknown corner (a temperature the tables
       lack) each raise an error. Between the VSB points the lookup
       interpolates (review H), and tests/test_lookup_accuracy.py holds it
       to ngspice at VSB = 0.1, 0.15 and 0.45 V.
       tests/test_lookup_accuracy.py compares the lookup with ngspice at
       VDS = 0.45 V, L = 0.3 um and finger widths off the grid. The tables
       hold every grid point at the nine corners (test of the whole build).
     - covered
   * - 12
     - The clock period was wrong, and a complement was missing.
     - low
     - 2 x (11.5 + 0.5) ns is 24 ns, not 25 ns. The review estimates that an
       NMOS-only phase-2 switch at 0.6 V is off at ss -40 C and 1.08 V.
     - Phases of 12.0 ns with 0.5 ns of non-overlap, and phi2db added.
     - step 9: the crossing run at ss -40 C and 1.08 V.
     - open (not built yet)
   * - 13
     - The CI time was unproven.
     - low
     - About 45 extracted transients at nine corners plus faults must fit the
       30 min sign-off line on two cores. The review estimates about 50 s
       each.
     - Time the first extracted transient when it exists, and record every CI
       stage.
     - The CI budget note, which records measured CI stage times. The first
       extracted transient is timed at step 12, when it exists.
     - covered
   * - R2-1
     - The first-stage common-mode loop of miller_ota is badly damped, and no
       bench looks at it.
     - medium
     - The review estimates a 35 ns lag from 500 kOhm into about 70 fF of load
       gates, and ringing near 11 MHz with damping about 0.2 over several
       25 ns cycles. The benches use an ideal common-mode loop, so every
       binding row can still pass.
     - About 0.1 pF across each averaging resistor, counted in C1 when gm2 is
       sized. Larger resistors make the damping worse.
     - tests/test_equations.py: the review's case (500 kOhm into 70 fF)
       gives a damping of 0.114 in the equations, and 0.1 pF across 2 MOhm
       makes the loop overdamped. C1 counts the damping capacitors. step 7:
       a common-mode disturbance transient on sc_integrator with its real
       CMFB at every corner (cmstep.settle_ns). The equations find a slow
       tail in the damped loop (row EQ-1).
     - open (not built yet), pending rows sc_integrator:spec:cm_settling and
       integrator:netlist:cm_damping
   * - R2-2
     - The CMRR and PSRR benches pass for any circuit.
     - medium
     - Without mismatch both halves are identical, so the ratios read far
       above 60 and 50 dB whatever the design. The review estimates that a
       part with a few mV of mismatch could read 45 dB.
     - Both benches become commands that run a fixed set of seeded mismatch
       samples at each corner and print the worst ratio. The limits are kept.
     - step 6: the cmrr and psrr bench commands.
     - open (not built yet), pending row integrator:netlist:cmrr_psrr
   * - R2-3
     - Swing is measured at an ideal output common mode that the real CMFB
       does not hold.
     - high
     - The review estimates about 75 uA of extra second-stage current (Vds
       0.6 V against 0.2 V in the bottom loads), so the unity-gain CMFB lets
       the outputs settle about 50 mV low. A bench reading of 1.1 Vpp then
       becomes 0.9 Vpp in the integrator.
     - The miller_ota benches drive cmfb with the real unity-gain law and the
       replica reference. The step bench prints the settled output common
       mode and fails outside its tolerance.
     - step 6: the cmfb law in the miller_ota benches. step 7:
       step.vocm_err_mv within 20 mV in magnitude.
     - open (not built yet), pending rows sc_integrator:spec:output_cm and
       integrator:netlist:cmfb_law

Review of the input_pair changes
--------------------------------

While input_pair was sized, two changes to its architecture were reviewed by
reviewers who had no part in the design and saw only the specification and
the changed description of the block. They worked with closed-form
calculations and their own short ngspice runs on the schematic.

The first review looked at loads 2 um long in place of twice the pair length,
and at the gain row declared out of reach. It showed that the row could be
met, and the project took its fix. The second review looked at the block with
that fix. Its findings are in the rows B-1 onwards.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - A-1
     - The gain row fails at all nine corners, and it can be met.
     - high
     - With diode loads alone the reviewer reproduced 2.26 to 2.44 V/V on
       the schematic (gm1 2.63 mS against gm3 + gmb3 0.86 mS and gds1
       0.23 mS at tt 27 C). Longer pairs were worse.
     - A PMOS current source in parallel with each load takes about half the
       pair current past it, which lowers gm3 without losing output headroom.
       The reviewer's sizes gave 3.15 to 3.41 V/V with every other row met.
     - The gain row at nine corners after extraction.
     - fixed, bleed taken with a 16 um source
   * - A-2
     - Pair headroom at 85 C is thin under a carrier.
     - medium
     - With diode loads alone the pair margin above Vdsat was 33 mV at ff
       85 C at rest and -28 mV with a +50 mV differential input, where the
       gain compressed to 2.17 V/V.
     - The bleed raises the output common mode, which widens the window.
     - The carrier deck at nine corners (least pair margin 32 mV at ff 85 C
       at +-50 mV) and tests/test_input_pair_margins.py at ff 85 C and
       ss -40 C.
     - fixed
   * - A-3
     - The lower bound on the input common mode is optimistic.
     - low
     - At 0.60 V and ss -40 C the tail is 20 mV into triode, because the
       pair Vgs is about 0.47 V there. The reviewer puts the bound near
       0.63 V.
     - None needed at the testbench's 0.75 V. The bound is recorded in the
       input_pair design note.
     - The operating-point deck at ss -40 C (tail Vds 0.219 V against a Vdsat
       of 0.125 V at 0.75 V).
     - noted
   * - A-4
     - The input capacitance per side depends on the carrier.
     - low
     - At ss -40 C with +50 mV differential input, cin_ratio was 0.66 on inp
       and 0.88 on inn against 0.79 at rest, because the tail node follows
       the stronger side. Both stay inside the row.
     - None. The row is defined at small signal.
     - Not covered by a run of ours. The capacitance_match row is read at
       rest.
     - open, small-signal row only
   * - A-5
     - The input capacitance is sensitive to gate-to-drain wiring.
     - medium
     - The Miller part is about two thirds of the pin capacitance, so each
       fF of gate-to-drain coupling counts three to four times. The margin to
       the row was about 24 fF before extraction.
     - Keep the gate routing off the drain metal.
     - The capacitance_match row at nine corners after extraction.
     - covered
   * - B-1
     - The stage is not linear over a +-50 mV differential input.
     - high
     - The loads carry 57 to 79 uA, and +-50 mV moves about 60 uA between the
       pair devices. At ss -40 C and 0.75 V the low-side load fell to 11.7 uA,
       the gain at the peak rose to 4.93 V/V and the capacitance of that side
       to 1.28 times 140 fF (1.42 at an input common mode of 0.70 V). With
       3 sigma mismatch the load can turn off.
     - State the input range as +-20 mV differential, which with a 3 sigma
       offset of about 9 mV keeps the stage within +-30 mV (the reviewer's
       worst case there: capacitance ratio 0.995, load 26 uA). A wider range
       needs a new row and another load.
     - The carrier deck swept to +-30 mV at nine corners and
       tests/test_input_pair_margins.py. The capacitance at the peak is not
       measured by a run of ours.
     - open, range stated in the input_pair design note
   * - B-2
     - The tail runs 12 % low at ss -40 C, which raises the bleed fraction.
     - medium
     - XM5 sits at 0.22 V of Vds against 0.42 V on XM6, so the tail gives
       264 uA for 300 uA and the bleed fraction drifts from 0.50 (ff 85 C)
       to 0.54 (ss -40 C).
     - XM5, XM6 and XM7 at L = 2 um with twice the width. The reviewer's run
       gave a 273 uA tail with every row held.
     - The supply and gain rows at nine corners.
     - open, not taken: at 2 um the tail rows grew the block from 911 to
       1950 um2 and broke the latch-up rule LU.b, while every row holds
       at 1 um
   * - B-3
     - At an input common mode of 0.80 V the pair loses saturation at
       ff 85 C.
     - low
     - Pair margin -12 mV at the +50 mV peak. The gain holds at 3.12 V/V, and
       the reviewer's Monte Carlo gives mean - 3 sigma of 3.04 V/V.
     - None at the testbench's 0.75 V. Later changes must not lower the
       outputs or raise the tail node.
     - Not covered by a run of ours. The testbenches hold 0.75 V.
     - noted
   * - B-4
     - The bleed devices have thin headroom at the peak.
     - low
     - Least Vsd margin of XM9 and XM10 26 mV at ff 85 C, 0.70 V and +50 mV.
     - Keep the outputs from rising. Wider bleed devices cost noise.
     - The operating-point deck at rest (at least 0.12 V of margin, at
       ff 85 C).
     - noted
   * - B-5
     - Noise rises at the carrier peak.
     - low
     - 9.47 to 9.69 nV/rtHz at +50 mV (ss 85 C, and ss -40 C at 0.70 V),
       against 8.56 at rest.
     - Covered by the +-20 mV input range of B-1.
     - The noise row at rest only.
     - noted

The second review found no start-up or zero-current state. Without ibias the
supply current is under 1.3 uA and the outputs sit near 1.04 V, and the bias
chain has no loop, so its operating point is unique.

Review of the landed input_pair
-------------------------------

The signed-off input_pair was run as a new user would run it, and then
reviewed with faults drawn into copies of it. Each case below was simulated
on commit 0242ac2 and gets a row. The crossings note holds the runs over the
supply.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - C-1
     - The gain row fails at low supply.
     - high
     - 2.85 V/V at ff 85 C and 1.08 V, on the schematic and extracted, and
       2.96 V/V at tt 85 C extracted. The outputs hang from vdd through the
       loads' Vgs, so the pair reaches triode as the supply falls.
     - Each load in its own isolated p-well with its body on its source, the
       pair at 34 um by 0.2 um and the bleed at 24 um. Three recorded
       attempts are in the input_pair design note.
     - Own row gain_supply (3.0 to 5.0 V/V at 1.08 V and 1.32 V, nine
       corners): least 3.275 V/V at ff 85 C and 1.08 V.
     - fixed
   * - C-2
     - XM1 alone owns both ends of the pair's row.
     - medium
     - Both end gates were XM1 and each dummy sat on its own active, so the
       drains differed (8.65 against 7.22 um2) and the diffusion length of
       XM1's end fingers differed from every XM2 finger. inp left on the left
       edge and inn on the right. The model has no stress terms, so no run
       can show the offset.
     - One diffusion with a dummy gate at each end, finger pairs around shared
       drains in the order A B B A B A A B, in which each device owns one
       end, and both inputs out on the left edge side by side.
     - tests/test_layout.py (exact centroid, one end each, interior and equal
       drains). The extraction gives 6.46 um2 on each drain.
     - fixed
   * - C-3
     - The capacitance row read one pin.
     - medium
     - With 60 fF added from inn to vss the bench still printed 0.773; inn
       read 1.20.
     - ac.sp prints cin_ratio for each pin, which signoff judges both, and
       cin_split for their difference.
     - Own row capacitance_balance (+-0.02 of 140 fF), and
       tests/test_input_pair_benches.py with 60 fF on either pin.
     - fixed
   * - C-4
     - The gain was printed as a magnitude, and nothing measured offset.
     - high
     - The block with inp and inn swapped passed every row with the same
       figures. XM10 at 18 um in place of 16 um gave 3.65 mV of offset and
       every row passed.
     - The gain is the real part at 10 kHz, positive for a positive input.
       offset.sp servoes the output to zero and prints the input.
     - The fault inverted_inputs (caught by the gain row at -3.8 V/V), own
       rows offset (mean -+ 3 sigma of 40 samples within +-9 mV) and
       offset_systematic (+-0.5 mV), and the hand check of the wide bleed in
       tests/test_input_pair_benches.py.
     - fixed
   * - C-5
     - The layout has no own check.
     - medium
     - A copy with both end dummies removed, and a copy with the top side of
       the pair's guard ring removed, each ended in SIGNOFF PASS.
     - The own layout check comes with the MIM array's and covers both
       blocks.
     - Pending row layout:check:input_pair.
     - open
   * - C-6
     - study.parse took nan and inf as figures.
     - low
     - Python's float() reads them, so worst() could order a list holding a
       NaN, whose order is undefined.
     - parse refuses a figure that is not finite, and worst() refuses to
       order one.
     - tests/test_study.py: nan, inf and -inf lines, and a NaN in either
       position of a row list.
     - fixed

Review of the shortened pair
----------------------------

The first fix of C-1 shortened the pair to 0.13 um and widened the bleed to
18 um. A fresh reviewer who had no part in it saw the specification, the
changed description, the schematic and the testbenches, and worked concrete
cases with its own ngspice runs on the schematic. The offset row then failed
in the project's own sign-off run, and the design moved on to the body-tied
loads. Its rows keep their numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - D-1
     - The offset row fails at 0.13 um.
     - high
     - Mean -+ 3 sigma of seeds 1 to 40 was -11.1 / +8.6 mV on the
       schematic at tt 27 C, and the sign-off run gave -9.26 / +9.10 mV
       extracted. A 2 nm length draw moves the offset 2.06 mV at 0.13 um,
       1.40 mV at 0.18 um and 0.58 mV at 0.25 um.
     - The pair at 0.2 um (attempts 2 and 3 of the design note).
     - Own row offset: -5.84 / +6.49 mV extracted.
     - fixed
   * - D-2
     - The offset depends on how the extraction splits the pair.
     - medium
     - The kit draws the length mismatch once per instance whatever its area,
       so one 8-finger device gave 3.74 mV of sigma, four 2-finger devices
       2.95 mV and eight fingers 2.62 mV (200 seeds).
     - Size against the schematic, which is the pessimistic form.
     - The offset sweep of the design note (schematic) and the own row
       (extracted).
     - noted
   * - D-3
     - The pins' capacitances split under mismatch.
     - high
     - 13 of 40 samples fell outside +-0.02 at tt 27 C. The Miller part
       follows each side's gain, so the offset splits the pins.
     - None in the circuit: the split follows the offset, which the offset
       row bounds. The balance row holds the nominal split.
     - tests/test_input_pair_benches.py, a listed miss: -0.036 / +0.028 at
       tt 27 C and -0.053 / +0.042 at tt -40 C in the final design.
     - open, listed
   * - D-4
     - The stage is not linear at the ends of the carrier.
     - medium
     - At ss -40 C and 1.32 V the load fell to 15.3 uA at +-30 mV and the
       incremental gain rose to 4.90 V/V against 4.02 V/V at rest.
     - With the body tie the bleed keeps the earlier share of the pair
       current: 23.9 uA and at most 4.61 V/V in the final design.
     - tests/test_input_pair_margins.py at three supplies.
     - fixed
   * - D-5
     - The carrier deck hid gain expansion and the bleed's margin.
     - medium
     - gain_end was the smaller end slope, so expansion never failed it, and
       the bleed devices had no margin figure.
     - carrier.sp prints both end slopes and bleed_margin_mv.
     - tests/test_input_pair_margins.py.
     - fixed
   * - D-6
     - One-sided coupling from an input to an output moves the balance.
     - medium
     - 0.55 fF from inp to outn alone takes the whole +-0.02 at ss 27 C and
       1.32 V.
     - Both inputs leave on one edge, with the same neighbours.
     - Own row capacitance_balance (0.0013 extracted at every corner).
     - fixed
   * - D-7
     - offset_systematic and cin_split cannot fail on the schematic.
     - low
     - Both are exactly 0 on the symmetric schematic.
     - Both are judged on the extracted netlist, and the tests show that each
       responds to a one-sided change.
     - tests/test_input_pair_benches.py.
     - noted
   * - D-8
     - The noise at 1 MHz is mostly flicker.
     - low
     - About 7.5 of 8.7 nV/rtHz at ss 85 C and 1.08 V, from the small pair
       area.
     - The longer pair of the final design has more area.
     - Noise row: at most 8.95 nV/rtHz.
     - noted
   * - D-9
     - The bleed current rises with the supply.
     - low
     - From 74.7 to 84.8 uA between 1.08 V and 1.32 V at ss -40 C, through
       XM7's Vds, and XM7 had 27 mV of margin at ss 85 C and 1.08 V.
     - None taken. XM7 has 108 mV of margin in the final design.
     - The carrier tests at three supplies.
     - open, small
   * - D-10
     - 40 fixed seeds understate sigma.
     - low
     - 3.29 mV over seeds 1 to 40 against 3.74 mV over 200 seeds, at 0.13 um.
     - The row keeps its 40 seeds. The final design was also run with 200
       seeds (row E-7).
     - The design note gives both.
     - noted

Review of the body-tied loads
-----------------------------

Tying each load's body to its source changed the architecture of the block,
so it went to a fresh reviewer before the layout was drawn. The reviewer had
no part in the design and saw the specification, the changed plan, its
schematic and the testbenches. It reproduced every schematic figure of the
plan and worked the cases below with its own ngspice runs and small Magic
extractions. A feasibility probe of the isolated p-well in signoff's DRC, LVS
and extraction ran at the same time, apart from the product.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - E-1
     - Per-finger extraction might raise the pin capacitance past the row.
     - high
     - The pair written as ng=1 m=8 reads 1.025 at ff -40 C and 1.32 V on the
       schematic, against 0.782 with ng=8.
     - None needed. signoff's extraction writes each finger with its drawn
       diffusion and pre_layout=0, and reads 0.823 against 0.718 on the
       schematic at the earlier sizes.
     - capacitance_match row: 0.832 to 0.875 extracted.
     - not a fault in this flow
   * - E-2
     - The balance row holds only the nominal split.
     - medium
     - Sigma of cin_split 0.0125 at tt 27 C, 0.0185 at tt -40 C and 0.0229
       at ss -40 C and 1.32 V (200 seeds).
     - As D-3.
     - As D-3.
     - open, listed
   * - E-3
     - Unmatched coupling from an input to an output.
     - medium
     - 0.56 fF from inp to outn alone gives cin_split 0.020 at ss -40 C and
       1.32 V.
     - As D-6.
     - capacitance_balance row.
     - fixed
   * - E-4
     - The kit's isolbox model gives false operating points.
     - medium
     - With it on both outputs ngspice 45 found outputs at -66 mV and 3.3 A
       of supply current at ss 85 C and 1.08 V, with no warning, at 6 of 27
       points. Its reverse-leakage diodes (n = 100) cause it.
     - The testbenches model the junction as a capacitance only.
     - tests/test_layout.py holds the capacitance to the drawn well.
     - fixed
   * - E-5
     - Magic extracts no p-well to nBuLay junction.
     - low
     - 36 to 40 fF per output is missing. The bandwidth falls from 254.6 to
       228.4 MHz at ss 85 C and 1.32 V when it is added. No other row moves.
     - The ac and noise testbenches add 41 fF from each output to vdd.
     - Pending tool row layout:well_junction, and the test above.
     - open, tool
   * - E-6
     - The pair's margin depends on the input common mode.
     - medium
     - At ff 85 C, 1.08 V and +30 mV the margin is 11.7 mV at 0.75 V and
       -6.3 mV at 0.77 V. At 0.79 V the gain is 3.10 V/V at rest.
     - The input common mode is stated as 0.75 V within about 15 mV at the
       low supply.
     - Not covered by a run of ours. The testbenches hold 0.75 V.
     - open, stated
   * - E-7
     - 40 fixed seeds understate sigma.
     - low
     - Seeds 1 to 40 give 2.23 mV on the schematic, 200 seeds 2.59 mV
       (-8.01 / +7.52 mV).
     - None needed. Both stay inside +-9 mV.
     - The offset row, and the design note.
     - noted
   * - E-8
     - Switching off with ibias absent lifts the outputs above vdd.
     - low
     - 0.47 V above vdd for a 100 ns fall at ss -40 C and 1.32 V, close to
       forward bias of the p-well to its ring. Nothing can feed the junction
       once vdd has fallen, so there is no latch.
     - The input_pair design note asks that ibias fall with vdd.
     - Not covered by a run of ours.
     - noted

The second review found sound: headroom of every device at the 27 corner and
supply points (least pair margin at rest 62.7 mV, tail 93.2 mV, XM7
108.4 mV), the gain row's upper bound under 200 mismatch seeds (4.248 V/V at
most), start-up from supply and bias ramps in either order with no second
operating point, leakage of the wells (about 0.02 pA at 85 C), and the body
tie in Magic for taps 0.3 to 4 um from the load.

Review of the table width axis
------------------------------

The first bias proof, on tables of one 5 um finger, predicted a 1.53 um NMOS
21 mV low in VGS, because the kit's devices change with their finger width.
Adding a finger-width axis changed the plan of the tables, so the change went
to a fresh reviewer who saw only the specification and the changed plan
(fingers of 1, 2 and 5 um, at most 5 um per finger). The reviewer worked the
cases below with its own ngspice runs and a small emulation of the sizing
loop. The project took each fix before the tables were committed: fingers of
0.15, 0.3, 0.5, 1, 2 and 5 um, a device of two 5 um fingers in every deck, and
the drain junction kept in its three parts.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - F-1
     - nf = ceil(W / 5 um) has no fixed point for some PMOS devices.
     - high
     - PMOS, L = 0.5 um, 50 uA, gm/ID 12, tt 27 C. At 6 fingers the lookup
       asks for 30.011 um, which needs 7, and at 7 fingers for 29.800 um,
       which fits 6, because narrower PMOS fingers carry more current per
       width.
     - The width is solved at one finger count after another, from one
       upwards, and the first count whose fingers fit 5 um is kept.
     - tests/test_tables.py (this device sizes to 7 fingers), and the bias
       proof's PMOS point at gm/ID 12.
     - fixed
   * - F-2
     - Fingers narrower than 1 um are refused, but 10 uA bias devices and
       switches need them.
     - high
     - At 10 uA an NMOS of L = 0.5 um at gm/ID 8 needs 0.44 um at ss -40 C.
       The width effect below 1 um is large and changes sign with corner
       (NMOS VGS at 0.3 um -6.1 mV at tt, +8.1 mV at ss -40 C).
     - Finger widths 0.15 (the kit's least), 0.3 and 0.5 um added.
     - tests/test_lookup_accuracy.py at a 0.4 um finger (within 1.0 mV and
       1.6 %), and the refusal of a finger below 0.15 um in
       tests/test_tables.py.
     - fixed
   * - F-3
     - Fingers wider than 5 um in the existing sizes are outside the tables,
       and nothing ties a drawn device to the tool's finger count.
     - high
     - A 19.75 um PMOS finger carries 34 % less current per width than a
       4.94 um finger at VSG 0.5 V. The input_pair bleed (24 um in 2
       fingers) gives 3.1 % less current than the 5 finger version.
     - The tool sizes with fingers of at most 5 um. The design files carry
       the finger count, and the tool must write it when it sizes a block.
     - The OTA design procedure renders its netlist with the tool's finger
       counts (no finger wider than 5 um). The capacitance-matching tool looks
       the input_pair bleed up in fingers of 5 um or less and says so, but
       input_pair kept its width and its bleed of 2 fingers of 12 um, because
       the capacitance row bounds the pair (row K-1). step 5
       (design/miller_ota.toml). Not covered yet.
     - open
   * - F-4
     - The drain junction of one-finger devices is about 1.8 times too high
       for shared drains.
     - medium
     - NMOS at L = 0.5 um: 0.328 fF/um for one finger, 0.182 fF/um for 2, 4
       or 8 fingers.
     - The junction is saved in its bottom, STI-edge and gate-edge parts
       and scaled with the kit's drain area and perimeter for the finger
       count. A further fault of the same kind was found while the tests
       were written: a part of the overlap capacitance (the model's outer
       fringe) is not repeated by further fingers, so a device of two 5 um
       fingers is swept in every deck to measure it.
     - tests/test_hand_checks.py (drain capacitance of 3 and 4 fingers
       against ngspice AC within 0.03 %) and tests/test_lookup_accuracy.py
       (cgg of 4 fingers within 0.1 %). Without the overlap split the bias
       proof's fT was 10 % low at gm/ID 18.
     - fixed
   * - F-5
     - The finger rule breaks unit-finger current mirrors.
     - medium
     - A 120/1 um tail drawn as 24 fingers of 5 um from a 4/1 um reference
       gives +5.7 % at tt and +7.7 % at ss -40 C against 30 unit fingers.
       A 15/2 um output as 3 x 5 um from a 1.5/2 um reference gives +13.0 %
       and +20.5 %.
     - Mirror outputs keep the finger width of their reference, and the
       finger count sets the ratio. The 5 um rule applies to the reference
       alone.
     - The design procedure gives the tail and its diode one finger width and
       sets the ratio by finger counts (31 to 5 for the study's 64 uA), and
       the two bias mirrors are 1 to 1 twins (tests/test_equations.py). The
       second stage mirrors the bottom loads at another finger width (4.64
       against 1.83 um for the study). The equations solve its current at
       every corner, but the rule is not held there.
     - open for the second stage
   * - F-6
     - The interpolation test left out the case that failed.
     - low
     - It checked gm/ID 8, 12 and 18 at tt only, with no VGS or capacitance
       figure. The width effect at gm/ID 6 is 17.5 mV at tt and 23.1 mV at
       ss -40 C between 1 and 5 um fingers.
     - gm/ID 6 added, VGS within 3 mV and cgg/W within 5 %, at tt 27 C,
       ss -40 C and ff 85 C.
     - tests/test_lookup_accuracy.py.
     - fixed

The reviewer found sound: log-width interpolation between the table widths
(worst 1.27 mV in VGS, 0.86 % in current per width at 1.5 to 4.5 um fingers,
three lengths and five corners), the scaling of current, gm, gds and
intrinsic cgg with the finger count at a fixed finger width (four digits for
2 to 16 fingers), one width axis per corner, and the bias proof rerun with the
tool's finger counts (VGS within 0.9 mV, gm within 0.2 %, gds within 0.4 %).

Transistor-level study and its review
-------------------------------------

After input_pair was signed off, the OTA of the architecture was simulated at
transistor level on its schematic (kit transistors and resistors, ideal
capacitors, 200 ohm ideal switches and an ideal common-mode loop) at five
corners. It met every binding row at 0.87 to 0.99 mA and changed the
architecture in four places (S1 to S4). A fresh reviewer then read the
changed architecture and raised R3-1 to R3-5 by closed-form calculation. The figures in the failing-case
column are the study's simulations or the reviewer's estimates, as marked in
the siegm architecture. No run of this project made them. The equations of
the sizing tool now predict the study's point (tests/cases/ota/study.toml),
and the last column names what covers each row.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - A triode NMOS as Rz does not track 1/gm2.
     - high
     - 327 ohm at ff 85 C and 2.55 kOhm at ss -40 C against 1/gm2 of 150 to
       230 ohm. The step took 11.1 ns at ss -40 C (simulated).
     - Rz is a rppd poly resistor of about 870 ohm.
     - The equations take Rz as rppd at its paired resistor corner (787 to
       956 ohm over the corners), and the rendered netlist draws it as rppd.
       The GBW proof runs that netlist (phase margin within 1.7 degrees of
       the prediction). steps 6 and 7: the phase margin and settling rows at
       every corner.
     - covered (GBW proof), open (rows not built yet)
   * - S2
     - The DC gain at ff 85 C falls below the architecture's budget.
     - high
     - 51.9 dB with the planned sizes against 55.5 dB expected, with the
       cascode at 0.16 V of Vds against 0.22 V of vdsat (simulated).
     - vcmi at 0.35 V and 2 MOhm rhigh gave 53.6 dB, 53.0 dB with PMOS
       gm/gds held at 50.
     - The equations predict 54.94 dB at ff 85 C and 58.42 dB at ss -40 C for
       the study's point with the PMOS gm/gds held at 50, against 53.0 and
       58.1 dB simulated. ss -40 C agrees within 1 dB (tests/test_equations.py),
       and ff 85 C lies 1.9 dB apart, a listed miss, because the study's
       cascode bias is not known. The GBW proof prints the DC gain with the
       tables' conductances within 0.3 dB of ngspice. step 6: the dc_gain
       row.
     - open (row not built yet)
   * - S3
     - beta is 0.38 to 0.42, not 0.57.
     - medium
     - The L = 0.5 um pair with its Miller Cgd loads the summing node
       (simulated at 10 kHz).
     - Cin from the lookup, never a constant.
     - tests/test_equations.py: Cin doubles with the pair's width. The GBW
       proof: beta at 10 kHz within 2 % of ngspice (0.228 predicted, 0.230
       simulated at tt 27 C). The study's 0.38 to 0.42 stays a listed miss
       (row EQ-4).
     - covered (GBW proof), listed miss against the study
   * - S4
     - The current budget was 1.5 mA.
     - info
     - Every row held at 0.87 to 0.99 mA (simulated).
     - The optimiser starts from the study's point with a goal near 1 mA.
     - The equations predict 0.865 to 0.981 mA over the nine corners
       (tests/test_equations.py). step 5: the optimiser.
     - open (optimiser not built yet)
   * - R3-1
     - C1 leaves out the damping capacitors.
     - high
     - The reviewer estimated C1 of 0.27 pF, the second pole 22 % lower,
       about 60 degrees of phase margin and about 10.3 ns of settling at
       ss 85 C.
     - C1 counts the damping capacitors and the rhigh body, and gm2, Cc and
       Rz are sized against it.
     - tests/test_equations.py: C1 drops by exactly the damping capacitor
       when it is left out. With it, the equations give C1 of 0.25 to
       0.27 pF, 47.7 to 54.2 degrees and up to 12.9 ns at ss 85 C for the
       study's sizes (row EQ-2). The GBW proof runs the netlist with the
       damping capacitors (second pole 6 % low, phase margin 1.7 degrees
       low). step 5: the optimiser.
     - covered (GBW proof), open (optimiser not built yet)
   * - R3-2
     - The 10 kHz beta was used at the crossover.
     - medium
     - The first-stage gain is 12 to 30 at 10 kHz but about 0.3 at the
       crossover (estimate).
     - The 10 kHz beta serves A = T/beta alone, and the crossover, phase
       margin, settling and noise use beta at the crossover.
     - tests/test_equations.py: the equations find beta at the crossover by
       iteration (0.51 to 0.55 for the study's point) and a first-stage gain
       there of 0.82 to 0.85. The GBW proof: beta at the crossover 2.1 to
       2.4 % low and the crossover 2.3 to 2.6 % low against ngspice.
     - covered
   * - R3-3
     - Neither the study nor the optimiser had passive corners.
     - medium
     - cap_wcs moves the ss 85 C step by 0.3 to 0.7 ns, and res_bcs brings
       rhigh near 1.3 MOhm at ff 85 C (estimate).
     - Every passive is paired with the transistor corner as the limits pair
       them.
     - tests/test_passives.py (the table against the kit's sheet values and
       corner factors, and the pairing against the limits file) and
       tests/test_equations.py (MIM capacitors +10 % at ss and -10 % at ff,
       rhigh 1.31 MOhm at ff 85 C). step 5: the optimiser's worst corner.
     - open (optimiser not built yet)
   * - R3-4
     - The noise budget left out the OTA.
     - medium (stretch)
     - The OTA's sampled noise is 16 to 19 uVrms in band at the study's
       point (estimate).
     - The OTA term is in the budget and the optimiser's noise goal.
     - tests/test_equations.py: the formula worked out in the test (17.34 uVrms) and 16.3 to
       21.1 uVrms for the study's point. step 6: the noise bench.
     - open (bench not built yet)
   * - R3-5
     - The small first-stage loads set the offset.
     - medium (stretch)
     - About 8 mV at 3 sigma for loads of 1.86 um by 0.5 um (estimate).
     - Loads of 15 um2 or more, W/L kept, and the optimiser holds the offset.
     - tests/test_equations.py: the load term worked out in the test, and 7.1 to 7.3 mV at
       3 sigma for the study's point. step 5: the optimiser. The 40-sample
       offset row.
     - open (optimiser and row not built yet)

Findings of the equations
-------------------------

The equations, run on the study's point at the nine corners, show the
weaknesses below. Each figure is a prediction of
``python3 -m siegm.equations predict tests/cases/ota/study.toml``, not a
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - EQ-1
     - The damped first-stage common-mode loop has a slow tail.
     - medium
     - After a common-mode current step into the first-stage outputs the
       loop is overdamped (damping 2.0 to 3.5) but the outputs overshoot
       their final value by about 30 % and reach 1 % only after 450 to
       1140 ns. The damping capacitor passes only Cd / (Cd + Cmid) of the
       correction at once, and the rest comes with R (Cd + Cmid), over
       200 ns.
     - A larger damping capacitor against the load gates, or smaller
       resistors, judged with the common-mode disturbance bench.
     - The figure cm_settle_ns of the equations. step 7: the pending row
       sc_integrator:spec:cm_settling.
     - open
   * - EQ-2
     - The study's sizes miss the phase margin and settling rows once the
       damping capacitors and passive corners count.
     - high
     - 47.7 degrees at ff 85 C and 12.9 ns at ss 85 C, worse than R3-1 and
       R3-3 estimated, once the pair's drain transcapacitance counts. The GBW
       proof simulates 51.9 to 52.8 degrees at tt 27 C, ss 85 C and ff -40 C.
     - Resize gm2, Cc and Rz against the loaded C1 at the paired corners.
     - step 5: the optimiser.
     - open
   * - EQ-3
     - The cascode leaves saturation at 85 C.
     - high
     - VDS about 0.15 V against 0.23 V of vdsat at ff 85 C (-78 mV) and -37 mV
       at tt 85 C, with the bottom-load drain at 0.29 V at tt 27 C. The gain
       still reads 54.94 dB in the equations.
     - A headroom constraint on every device at every corner in the
       optimiser, with the bias of the cascode as a variable.
     - The figure headroom_least_mv of the equations. step 5: the
       optimiser.
     - open
   * - EQ-4
     - beta at 10 kHz is predicted well below the study's.
     - medium
     - 0.20 to 0.27 against 0.38 to 0.42, because the first-stage gain is 44 to
       65 at 10 kHz against the architecture's 12 to 30. The GBW proof
       simulates 0.206 to 0.267 on the tool's netlist, within 2 % of the
       equations, so the study's figure came from a circuit with a lower
       first-stage gain.
     - None needed in the equations. A lower beta at 10 kHz serves only
       A = T/beta, so the loop bench must measure it, as planned.
     - tests/test_equations.py, strict xfail against the study. The GBW
       proof.
     - open, listed miss against the study
   * - EQ-5
     - The architecture's offset budget reads the kit's mismatch coefficient as the
       difference of a pair.
     - low
     - The kit draws 3.9 mV um over sqrt(W L) for each device, so a pair
       differs by sqrt(2) times that. Loads of 1.86 um by 0.5 um then give
       11.5 mV at 3 sigma at gm_load/gm1 = 0.67, not 8 mV.
     - The equations draw each device's terms from the kit's mismatch file.
     - tests/test_equations.py (hand check of the load term).
     - fixed in the equations

Review of the body connections
------------------------------

The device tables hold VSB at 0, 0.3 and 0.6 V, and the first draft of the
equations tied the PMOS pair's n-well to its source and put each NMOS cascode
in an isolated p-well tied to its source, so that both would sit at VSB = 0.
That changed the architecture of miller_ota, so the change went to a fresh
reviewer who saw only the specification and the changed architecture. The
reviewer drew the OTA from the study's sizes and compared the change with every body at
its rail in about 210 of its own ngspice runs at the corners of the limits.
The project dropped the change: every body stays at its rail, and the lookup
interpolates over VSB between its grid values instead (next section).

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - G-1
     - Tying the pair's n-well to its source costs DC gain at 85 C.
     - high
     - Without its body effect the pair's threshold falls by 71 mV at ff
       85 C, and its VSD falls from 0.298 to 0.222 V with it. The DC gain
       fell by 2.5 dB at ff 85 C, 2.4 dB at ss 85 C and 2.2 dB at tt 85 C
       (simulated).
     - The pair's n-well stays at vdd, and the lookup interpolates over VSB.
     - The equations give 54.94 dB at ff 85 C for the study's case with the
       well at vdd. step 6: the dc_gain row.
     - fixed (change dropped)
   * - G-2
     - The cascode's isolated p-well gives no headroom.
     - medium
     - The common-mode loop holds the first-stage output at the bottom
       load's VGS, so the cascode's threshold does not change the room in
       the stack. At a fixed cascode bias X rises, and the cascode's VDS
       minus vdsat went from -0.071 to -0.101 V at ff 85 C (simulated).
     - The cascodes stay in the substrate. The headroom itself needs a
       cascode bias that tracks the first-stage output (row EQ-3).
     - EQ-3.
     - fixed (change dropped), headroom open as EQ-3
   * - G-3
     - At power-up the isolated p-well couples vdd onto X.
     - medium
     - A 1 us vdd ramp before ibias at ss -40 C forward-biased the cascode's
       drain junction by 0.69 V with 50 fF of well capacitance (simulated).
       That junction is the emitter of a vertical NPN the models lack.
     - No isolated well in miller_ota.
     - None needed.
     - fixed (change dropped)
   * - G-4
     - The architecture did not say how the wells reach the extracted
       netlist.
     - medium
     - The kit's LVS extracts an isolbox device with leakage diodes, and the
       pair's n-well junction has no kit model (read from the kit).
     - No new wells in miller_ota.
     - None needed. The input_pair wells stay under the tool row
       layout:well_junction.
     - fixed (change dropped)
   * - G-5
     - The VSB grid also fails other devices.
     - low
     - The NMOS switches at vcmi (VSB 0.35 V) and the transmission gates,
       which pass 0.1 to 1.1 V, fall between or beyond the grid points
       (calculated).
     - Interpolate over VSB in the lookup. VSB above 0.6 V stays an error,
       so the transmission gates need more VSB points when the tool sizes
       them.
     - tests/test_lookup_accuracy.py at VSB 0.1, 0.15 and 0.45 V. The
       switches are not sized by the tool yet.
     - fixed within 0.6 V, open above it
   * - G-6
     - The new wells lacked layout rules and checks.
     - low
     - The isolated NMOS and nBuLay rules, an antenna diode for the cascode
       gate, and a pair ring on the tail net (read from the kit's rules).
     - No new wells in miller_ota.
     - None needed.
     - fixed (change dropped)

Outside the change the reviewer found, in its own runs with the architecture's Cc of
0.225 pF, an 870 ohm Rz and the 0.1 pF damping capacitors, 49 to 56 degrees
of phase margin, which agrees in direction with EQ-2. At 18.55 um the second
stage has 1/gm2 of about 290 to 390 ohm, not the 150 to 230 ohm that the
architecture quotes for Rz; the equations give 270 to 410 ohm. No single fixed cascode bias
was best at both ff 85 C (0.72 to 0.76 V) and ss 85 C (0.86 V or more), which
supports the tracking bias of EQ-3.

Review of the VSB interpolation
-------------------------------

With every body at its rail, the pair's VBS and the cascode's VSB fall
between the table's VSB points, so the lookup now interpolates over VSB
between 0 and 0.6 V (a parabola through the three grid values, in the
logarithm where all three are positive). A VSB outside that range is still an
error. The change went to a fresh reviewer who saw only the specification and
the changed plan and tested the lookup as a black box against 162 of its own
ngspice sweeps (both devices, nine corners, L of 0.13, 0.5 and 2 um, fingers
of 0.15 and 5 um, VDS from 0.02 to 1.2 V). Over those sweeps the worst errors
of the VSB interpolation alone were 2.2 % in ID/W, 1.6 % in gm/ID, 0.8 % in
gmb/gm, 3.5 % in cgg/W, 1.4 % in gamma, 0.8 mV in vth and 1.45 mV in VGS at a
gm/ID up to 0.8 of its peak. The lookup was continuous through 0.3 V and kept
ID falling with VSB and rising with VGS at 61 VSB values.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - H-1
     - The input_pair diode loads lie outside the VSB range.
     - high
     - With their bodies at vss the loads run at VSB = 0.58 to 0.68 V, and
       0.70 to 0.80 V at 1.32 V, and the lookup refuses them (simulated and
       looked up).
     - None needed in this design. Each input_pair load sits in its own
       isolated p-well with its body on its source, so the tool sees it at
       VSB = 0.
     - The input_pair design note.
     - not a fault of this design
   * - H-2
     - The transmission gates lie outside the VSB range.
     - high
     - The input gates pass 0.1 to 1.1 V and the CMFB gates 0.35 to 0.85 V,
       so one of the two devices of each gate is off the table everywhere
       except at 0.6 V. At 0.65 V the refused NMOS carries 12 to 44 % of the
       gate's conductance (simulated).
     - VSB points up to 1.2 V before the tool sizes the switches.
     - The switch sizing, not built yet.
     - open
   * - H-3
     - The VDS interpolation was far off at the cascode's VDS.
     - high
     - At VDS = 0.16 V, between the grid points 0.1 and 0.2 V, gm/gds read
       22 to 29 % low and VGS 5.5 to 6.4 mV low at gm/ID 10 to 15 (simulated),
       whatever the VSB.
     - VDS points at 0.075, 0.15, 0.25 and 0.35 V, and a monotone cubic over
       VDS in the logarithm where the values are positive.
     - tests/test_lookup_accuracy.py at VDS = 0.03, 0.13 and 0.16 V (worst
       -2.7 % in gm/gds, 0.7 mV in VGS), and the bias proof's point at
       VDS = 0.16 V and VSB = 0.25 V (gds within 0.7 %).
     - fixed
   * - H-4
     - The VSB parabola misses in weak inversion at long L, and VGS at a
       gm/ID near its peak is ill-conditioned.
     - medium
     - PMOS at ss -40 C, L = 2 um, VBS = 0.15 V and VSG = 0.42 V: gm/gds
       2535 looked up against 2392 simulated, +6.0 %, and cgg/W -3.5 % at
       VDS = 0.02 V. gm/ID 24 at a peak of 24.0 gave VGS 11.5 mV off.
     - VSB points at 0.15 and 0.45 V would bring the first to about 4 %, at
       5/3 of the table build time, which we did not take. A gm/ID target
       near the peak should be refused.
     - tests/test_lookup_accuracy.py, a listed miss (+5.98 %). The gm/ID near
       the peak is not covered.
     - open, listed miss
   * - H-5
     - VSB at the edge of the range has a tolerance of 1e-9 V only.
     - medium
     - 0.6 + 1e-6 V raises, so a finite-difference step of the optimiser
       at a switch to vcmo would stop it.
     - The optimiser must keep VSB inside the range; the lookup still
       refuses anything outside it.
     - tests/test_tables.py (0.6 + 1e-6 and -1e-6 V refused). step 5: the
       optimiser.
     - open
   * - H-6
     - No proof ran at a VSB off zero, and nothing would catch a sign slip of
       the PMOS body.
     - medium
     - The architecture's proofs all sit at VSB = 0 (read).
     - The bias proof gains a PMOS point at VBS = 0.38 V and an NMOS point at
       VSB = 0.25 V, and compares gmb at every point.
     - The bias proof (24 points, gmb within 0.4 %), and tests/test_proof.py
       (the body source above the PMOS source and below the NMOS source). No
       planted fault was added, because the fault list of the architecture
       is fixed.
     - fixed
   * - H-7
     - figures() returned 0-d arrays for a single point.
     - low
     - json.dumps failed on them (run).
     - Plain floats for a single point.
     - tests/test_tables.py.
     - fixed

The reviewer did not check multi-finger devices at off-grid VSB, off-grid VGS
together with off-grid VSB, ft, cgs, cgd and cdg, noise against .noise runs,
or temperatures between corners.

Review of the noise-optimal width
---------------------------------

The noise-sweep proof put the least sensor-referred noise of input_pair
about 2.4 times wider than the tool's pin form predicted, for both sensor
cases. The tool was changed to take the gate's own capacitance,
Cgs + Cgb + Cgd, in the sensor's divider, because the Miller part divides
the signal and the noise alike. That changed the sizing rule of the
architecture and the fix of finding 4, so it went to a fresh reviewer who
saw only the specification, the reference thesis and the changed plan. The
reviewer worked the half circuit in closed form, checked it against an ideal
ngspice half circuit to five digits, and swept the signed-off input_pair at
five corners in its own runs. It found the least noise for the thesis sensor
at 97.5 um at tt 27 C (85 to 110 um over the five corners) against 98.4 um
by the new rule and 42.0 um by the pin form.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - K-1
     - The noise optimum breaks the capacitance_match row, which still
       counts the Miller part.
     - high
     - At the noise optimum the pin carries 1.95 to 2.40 times 140 fF at
       every corner. The pin reaches 140 fF at 45.7 um at tt 27 C and
       43.3 um at ff -40 C (simulated), where the noise is 0.53 to 0.97 dB
       above each corner's least. The reference thesis writes equation 3-26
       without the Miller part.
     - The row is the specification's and stays. The tool reports the
       widest pair within the row, and input_pair keeps 34 um, inside it.
     - The input_pair note (tool at 14.4 fF of wiring: 38.8 um at
       ff -40 C), the capacitance_match row.
     - open, the row bounds the width
   * - K-2
     - The stage after the pair brings the Miller part back.
     - medium
     - Its noise is referred to the sensor through the signal gain, which
       carries the full pin capacitance (reference thesis, equation 3-21).
       With 10 nV/rtHz at the pair's output the optimum moves from 97.5 to
       58.3 um, and with 20 nV/rtHz to 37.1 um (calculated from simulated
       tables).
     - Add the next stage's noise, referred through the pin form, when the
       next stage exists. The front end's next stage is not part of this
       release.
     - Not covered.
     - open
   * - K-3
     - For the 2018 array the gain row binds before the capacitance row.
     - medium
     - At 240.6 um the gain is 5.46 V/V at ss -40 C and 5.01 V/V at
       ff -40 C against 5.0 (simulated). ss -40 C reaches 5.0 near 133 um.
     - Name the rows that bound the width for each sensor case. The
       project builds input_pair for the thesis sensor alone.
     - Not covered. The array case serves the noise-sweep proof only.
     - open
   * - K-4
     - The gates-held noise leaves out the pair's gate-current noise.
     - low
     - 22 % of the noise power at ff -40 C, where the prediction reads 7.7 %
       low (simulated).
     - Add the gate-current term, referred through 2Cs.
     - The noise-sweep proof runs at tt 27 C only.
     - open
   * - K-5
     - One step of 15 % is a weak bar, because the minimum is flat.
     - low
     - The noise stays within 0.7 % of its least from 78.6 to 119.6 um
       (simulated).
     - Also compare the noise at the predicted width with the least.
     - The proof prints the simulated noise at W_opt against the
       prediction (2.9 % and 0.7 %) and the least of the sweep.
     - noted
   * - K-6
     - The operating-point gate capacitances of the kit leave out the
       overlaps.
     - low
     - At 104 um: cgg 41.4 fF, cgsol 45.2 fF, cgdol 43.4 fF, 130.0 fF in all,
       which the AC measurement matches (simulated).
     - None needed: the tables keep cgsol and cgdol and add them.
     - tests/test_capmatch.py (the pin at 34 um within 2 % of the design
       note's 104.3 fF).
     - not a fault of the tool
   * - K-7
     - A noisy bias network for the sense nodes flattens the optimum.
     - low
     - With the 2018 design's 10 MOhm bias resistors their noise dominates:
       39.1 nV/rtHz at 240.6 um against 40.4 nV/rtHz at 45 um (simulated).
     - Put the bias network into the sensor case when one matters.
     - Not covered. The proof biases through inductors.
     - open

The reviewer found sound: a literal half-bridge and a single-ended drive give
the same optimum as the differential drive, the 2018 figures match only as
per-cell values times 28, the noise row does not move with the width choice
(8.92 nV/rtHz at worst at 34 um, ss 85 C), the pair's flicker noise is 46 %
of the noise power at 104 um and 66 % at 34 um at tt 27 C, and the bandwidth
stays at 186 MHz or more for every width and corner run. It did not check the
extracted netlist, the tt -40, tt 85, ss 27 and ff 27 corners, the supply,
mismatch, other lengths or currents, the tool's code or the area.

Settling against a transient
----------------------------

A transient of the study's OTA in the integration phase showed that the
settling prediction was right by a cancellation of two errors (shared review
of the sizing tool, T1 and T2). The settling model now follows both halves of
the network in time, and the settling proof holds it against ngspice at five
corners for a 0.5 V and a 5 mV step (the sizing tool note, sections Settling
and Settling proof). The rows ST-1 to ST-3 were found while the model was
mended.

.. list-table::
   :header-rows: 1
   :widths: 5 14 7 24 20 18 12

   * - No.
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - T1
     - The slew rate was twice too high.
     - high
     - Each side's output moved at 0.13 to 0.18 V/ns while the pair was
       steered, against 0.24 to 0.32 V/ns from the formula (simulated, five
       corners).
     - Each side's Cc gets half the tail current, and the slewing is part
       of the network in time.
     - tests/test_settling.py (0.1373 V/ns for the study at tt 27 C), the
       settling proof.
     - fixed
   * - T2
     - The linear settling read 16 to 20 % slow, and the jump through Ci was
       not counted.
     - high
     - The 5 mV step of the study settled in 8.79 ns at tt 27 C against
       10.32 ns predicted (simulated).
     - The nodal network of both halves, in which beta's phase, its change
       with frequency and the jump through Ci follow from the capacitances.
     - The settling proof (5 mV steps within 2.7 %), the test of the
       closed-loop poles with beta(s) against the network at tt 27 C, the
       hand check of the jump.
     - fixed
   * - ST-1
     - The pair's common source carries charge when the pair steers.
     - medium
     - The conducting device drew 125 uA from a 64 uA tail for about 0.1 ns
       while the common source fell 100 mV. Without that node the model
       stayed steered 0.3 ns longer and settled 6 % late at tt 27 C
       (simulated).
     - The common source is a node of the network, with the pair's Cgs to
       it.
     - The settling proof, steered time printed beside each run.
     - fixed
   * - ST-2
     - A half circuit misses a second stage that runs out of current.
     - high
     - With 150 uA a side the rising side's NMOS fell to 8 uA and the CMFB
       law lifted both loads. A half circuit with the odd part of the second
       stage's curve read the search case up to 25 % off (simulated).
     - Both halves with the testbench's CMFB law.
     - The settling proof on tests/cases/ota/search.toml.
     - fixed
   * - ST-3
     - The last exit of the band jumps by half a period near the band's
       edge.
     - medium
     - The search case at ff 85 C: a trough at 0.40 mV in the transient and
       0.58 mV in the model against a 0.50 mV band, 6.83 ns simulated and
       8.28 ns predicted (+21 %), from an error of 0.03 % of the step.
     - None in the model. The optimiser must keep a margin to its settling
       target larger than such a jump, or judge the ring's peaks as well.
     - Listed miss of the settling proof.
     - open
