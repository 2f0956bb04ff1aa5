Design review
=============

siegm sizes and builds the switched-capacitor loop-filter integrator of an
electromechanical delta-sigma accelerometer and the capacitance-matched input
pair of its front end, on IHP SG13G2 at 1.2 V (the siegm architecture). This
file holds every finding of the reviews and proofs of the architecture, the
input_pair block and the sizing tool, one row each. A step in the
covered-by column is a step of the siegm architecture, section Order of
work, at which that test will be built, and a pending row is an entry of the
sign-off pending list. What the later reviews found sound, and what two of
them did not check, is recorded in the sizing tool note and the input_pair
note.

Sources
-------

- 1 to 13 come from the first review of the siegm architecture, which worked
  from closed-form estimates and a small numpy model of the loop. By those
  estimates it found no fault in the polarity of the output common-mode loop,
  the start-up of the CMFB, the phase margin, the supply current, the area or
  the planted faults. The architecture was changed for each finding, and no
  requirement was eased.
- R2-1 to R2-3 come from the second review of the architecture and the
  specification, by reading alone.
- A-1 to A-5 come from the review of the 2 um loads and of the gain row
  declared out of reach, and B-1 to B-5 from the review of input_pair with
  the bleed. Both used closed-form calculations and short ngspice runs of
  their own on the schematic.
- C-1 to C-6 come from the signed-off input_pair at commit 0242ac2, run as a
  new user would run it and with faults drawn into copies of it.
- D-1 to D-10 come from the review of the pair shortened to 0.13 um with an
  18 um bleed, the first fix of C-1, and E-1 to E-8 from the review of the
  body-tied loads before the layout was drawn. Both used ngspice runs of
  their own, and E also small Magic extractions.
- F-1 to F-6 come from the review of the finger-width axis of the device
  tables, with ngspice runs and a small emulation of the sizing loop.
- S1 to S4 come from the transistor-level study of the OTA on its schematic
  at five corners, with ideal capacitors, switches and common-mode loop.
  R3-1 to R3-5 come from the review of the architecture that the study
  changed, by closed-form calculation.
- EQ-1 to EQ-5 are predictions of
  ``python3 -m siegm.equations predict tests/cases/ota/study.toml`` for the
  study's point at the nine corners, not simulations.
- G-1 to G-6 come from the review of tying the bodies of the miller_ota pair
  and cascodes to their sources, in about 210 ngspice runs of its own on the
  study's sizes. The change was dropped.
- H-1 to H-7 come from the review of the lookup's interpolation over VSB,
  against 162 ngspice sweeps of its own.
- K-1 to K-7 come from the review of the noise-optimal width with the gate's
  own capacitance, in closed form and in sweeps of the signed-off input_pair
  at five corners.
- OPT-1 to OPT-6 were found while the optimiser was built and its design
  simulated.
- T1 to T5 come from the review of the sizing tool against second
  simulations: a transient of the study's OTA in the integration phase (T1,
  T2), twenty fresh ngspice operating points at seed 20261221 (T3) and a
  random draw of 16 faults at the same seed (T4, T5, P-1). ST-1 to ST-3 were
  found while the settling model was mended against the settling proof.

The failing-case figures of 1 to 13, R2-1 to R2-3 and R3-1 to R3-5 are the
reviews' estimates, and those of S1 to S4 the study's simulations. No run of
this project produced them. Elsewhere a figure marked "simulated" comes from
an ngspice run made for that review or proof.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 22 20 12

   * - No.
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The miller_ota benches bias the PMOS pair at the output common mode.
       With 1 TOhm of feedback the inputs sit at 0.6 V and the tail keeps
       about 0.01 V of Vsd at ss -40 C, so every AC row is judged at a bias
       the integrator never sees.
     - high
     - DC feedback through a 1 GH inductor and a level shift of vcmo minus
       vcmi. Each bench stops when the input common mode is more than 20 mV
       from vcmi.
     - The guard of the GBW and settling proof decks, and the tests in
       tests/test_gbw.py and tests/test_settling.py that expect the stop
       without the shift. The miller_ota benches get it at step 6.
     - open (benches not built yet), guard held in the proofs
   * - 2
     - The summing-node common mode is set by charge balance, not by vcmi.
       With the phase-2 input plates at vcmi the summing nodes go to 0 V
       within about ten cycles, which leaves the pair 0.09 V of Vsd at
       ss -40 C, in triode.
     - high
     - The phase-2 input plates go to vcmo through transmission gates, with
       phi2db added. The step bench prints the summing-node drift over its
       last cycle.
     - step.vx_drift_mv at most 1 mV, with a negative case at vb = vcmi
       (step 7, pending row sc_integrator:spec:vx_drift).
     - open (not built yet)
   * - 3
     - The input_pair gain falls below the 3.0 V/V row. Sizing to
       gm1/gm3 = 3.3 ignores gds1, gds3 and the body effect of the loads,
       which gives 2.4 to 2.85 V/V at tt.
     - high
     - Size to the loaded gain, with a VSB axis in the tables. The block
       reached the row with the bleed of A-1 and the body-tied loads of C-1.
     - The gain and gain_supply rows at nine corners after extraction (least
       3.275 V/V at ff 85 C and 1.08 V). tests/test_capmatch.py holds the
       tool's loaded gain within 3 % of the ac bench at tt 27 C.
     - covered, the tool's gain at tt 27 C only
   * - 4
     - eta and W_opt leave out the Miller part of Cgd. The pin sees 1.3 to
       1.8 times the tool's Cgs + Cgd, the simulated optimum lies 2 to 4
       width steps below W_opt, and cin_ratio can pass 1.0.
     - medium
     - The first fix put Cgs + Cgb + (1 + Av) Cgd into the noise, and the
       noise-sweep proof showed it 5 to 6 steps low. The tool now takes the
       gate's own capacitance for the noise and prints the pin form beside
       it (K-1 to K-7).
     - The capacitance_match row at nine corners after extraction, the
       noise-sweep proof (in CI) and tests/test_capmatch.py.
     - covered, fix replaced
   * - 5
     - dc_gain is read as loop gain. Above the DC-feedback corner the probe
       reads beta A, so a 53 dB OTA prints 48.2 dB at beta = 0.58.
     - medium
     - dc_gain is A = T/beta at 10 kHz, with beta measured in the same run.
     - tests/test_equations.py (T alone lies 8.4 dB below A at beta = 0.38).
       The GBW proof reads A = T/beta with a Tian probe. The loop bench is
       held to the swing bench's slope within 1 dB (step 6, pending row
       sc_integrator:spec:dc_gain).
     - open (loop bench not built yet)
   * - 6
     - The DC gain falls below 50 dB at ff 85 C. A plain first stage gives
       53 dB at tt but 49.3 to 50 dB at ff 85 C, which tables at 27 C alone
       never show.
     - high
     - Cascoded first-stage loads, common-mode resistors of 1 MOhm or more
       and tables at nine corners. The budget holds ff 85 C with 3 dB of
       margin and PMOS gm/gds capped at 50.
     - The optimiser's target of 53 dB at every corner: design/miller_ota.toml
       gives 54.62 dB at ff 85 C (gm/gds held at 50), 56.53 dB simulated in
       the design proof. The dc_gain row at ff 85 C (step 6), pending row
       sc_integrator:spec:dc_gain.
     - covered in the tool, open for the row
   * - 7
     - A Boser-Wooley loop overloads the first integrator. It peaks at
       1.36 Vref, 2.7 Vpp at a 1 V full scale against the 1.0 Vpp row, and
       clipping there gives about 21 dB SNDR.
     - high
     - An input-feedforward loop with gains of 0.5 and Vref = 0.5 V
       differential, which peaks at 0.89 Vref. The loop model prints the
       peaks.
     - A test of the peaks within 90 % of the measured swing, with a
       negative case on the Boser-Wooley loop (step 8, pending row
       integrator:loop_model).
     - open (not built yet)
   * - 8
     - The SQNR figure and the SNDR cross-check were wrong. The model gives
       75 dB by sinc3 and sine fit but 70 dB by an FFT of the bit stream,
       because sinc3 droops 11.8 dB at the band edge.
     - medium
     - Compare the fit with an FFT of the same decimated samples within
       1 dB, and the ideal loop with 75 dB within 2 dB.
     - Both comparisons as tests (step 8, pending row
       integrator:loop_model).
     - open (not built yet)
   * - 9
     - The noise row lies below the kT/C floor, and .noise cannot see it.
       4kT/Cs/OSR alone gives 25 uVrms against the 20 uVrms row.
     - medium
     - noise.vn_uv is computed from the capacitor values and the OTA noise
       of a .noise run, folded by the sampling. The limit stays, and meeting
       it needs Cs near 1 pF.
     - tests/test_equations.py (25.45 uVrms at 0.4 pF, 27 C and OSR 64, and
       17.34 uVrms of OTA noise at the budget's point). The noise bench
       comes at step 6 (pending row integrator:netlist).
     - covered (closed form), open (bench not built yet)
   * - 10
     - The second pole falls short of 2.5 wu. With the device capacitances
       left out of C1 and the load, gm2 = 4.5 mS gives 1.9 to 2.2 wu and
       about 8.5 ns of settling at ss 85 C.
     - medium
     - gm2 is sized with C1 and CL (4.9 mS at wu = 2 pi x 180 MHz). The CMFB
       refresh capacitors join the outputs in phase 1.
     - tests/test_equations.py (poles and zero in closed form and against the
       two-node model). The GBW proof (second pole 6 % low) and the settling
       proof. The settling row comes at step 7 (pending row
       sc_integrator:spec:settling).
     - covered (GBW and settling proofs), open (row not built yet)
   * - 11
     - The table grid cannot serve switches, loads with body effect or
       corners. Switches and Rz at VDS = 0 fall off the grid, VSB = 0 hides
       gmb of the input_pair loads, and a 27 C grid hides ss -40 C.
     - medium
     - VDS points at 0, 0.02 and 0.05 V, VSB at 0, 0.3 and 0.6 V with
       interpolation between them, and all nine corners.
     - tests/test_tables.py (a point just outside each axis and an unknown
       corner are refused) and tests/test_lookup_accuracy.py (off-grid VDS,
       L, finger width and VSB against ngspice).
     - covered
   * - 12
     - The clock period was wrong, and a complement was missing.
       2 x (11.5 + 0.5) ns is 24 ns, not 25 ns, and an NMOS-only phase-2
       switch at 0.6 V is off at ss -40 C and 1.08 V.
     - low
     - Phases of 12.0 ns with 0.5 ns of non-overlap, and phi2db added.
     - The crossing run at ss -40 C and 1.08 V (step 9, pending row
       integrator:crossings).
     - open (not built yet)
   * - 13
     - The CI time was unproven. About 45 extracted transients at nine
       corners plus faults, at about 50 s each, must fit the 30 min sign-off
       line of sc_integrator on two cores.
     - low
     - Record every CI stage, and time the first extracted transient when it
       exists.
     - The CI budget note (every stage timed on two cores). The first
       extracted transient of sc_integrator is timed at step 12.
     - open for sc_integrator (not built yet), stages recorded
   * - R2-1
     - The first-stage common-mode loop of miller_ota is badly damped, and
       no bench looks at it. 500 kOhm into about 70 fF of load gates lags
       35 ns and rings near 11 MHz with damping about 0.2 over several
       cycles, which no binding row sees with the ideal common-mode loop of
       the benches.
     - medium
     - About 0.1 pF across each averaging resistor, counted in C1 when gm2
       is sized. Larger resistors make the damping worse.
     - tests/test_equations.py (damping 0.114 for this case, overdamped with
       0.1 pF across 2 MOhm). A common-mode disturbance transient at step 7
       (pending rows sc_integrator:spec:cm_settling and
       integrator:netlist:cm_damping).
     - open (not built yet), slow tail as EQ-1
   * - R2-2
     - The CMRR and PSRR benches pass for any circuit. Without mismatch both
       halves are identical and the ratios read far above 60 and 50 dB,
       while a part with a few mV of mismatch could read 45 dB.
     - medium (stretch)
     - Both benches become commands over fixed-seed mismatch samples at each
       corner that print the worst ratio. The limits stay.
     - The cmrr and psrr commands at step 6 (pending row
       integrator:netlist:cmrr_psrr).
     - open (not built yet)
   * - R2-3
     - Swing is measured at an ideal output common mode that the real CMFB
       does not hold. About 75 uA of extra second-stage current lets the
       outputs settle about 50 mV low, so a bench reading of 1.1 Vpp becomes
       0.9 Vpp in the integrator.
     - high
     - The miller_ota benches drive cmfb with the real unity-gain law and
       the replica reference. The step bench fails when the settled output
       common mode is more than 20 mV from vcmo.
     - The GBW and settling proofs use that law already. The benches follow
       at steps 6 and 7 (pending rows integrator:netlist:cmfb_law and
       sc_integrator:spec:output_cm).
     - open (not built yet)
   * - A-1
     - The gain row fails at all nine corners, and it can be met. Diode
       loads alone gave 2.26 to 2.44 V/V on the schematic (gm1 2.63 mS
       against gm3 + gmb3 0.86 mS and gds1 0.23 mS at tt 27 C).
     - high
     - A PMOS current source beside each load takes about half the pair
       current past it, which lowers gm3 without losing output headroom.
     - The gain and gain_supply rows at nine corners after extraction.
     - fixed, bleed now 24 um
   * - A-2
     - Pair headroom at 85 C is thin under a carrier. With diode loads alone
       the pair kept 33 mV above Vdsat at ff 85 C at rest and -28 mV at
       +50 mV, where the gain compressed to 2.17 V/V.
     - medium
     - The bleed raises the output common mode, which widens the window.
     - The carrier deck at nine corners and three supplies, and
       tests/test_input_pair_margins.py (12 mV at ff 85 C and 1.08 V against
       its 20 mV, a listed miss).
     - fixed at 1.2 V, listed miss at 1.08 V
   * - A-3
     - The lower bound on the input common mode is optimistic. At 0.60 V and
       ss -40 C the tail is 20 mV into triode, and the bound lies near
       0.63 V.
     - low
     - None needed at the testbench's 0.75 V. The bound is recorded in the
       input_pair note.
     - The operating-point deck at ss -40 C (tail Vds 0.226 V against
       0.125 V of Vdsat at 0.75 V).
     - noted
   * - A-4
     - The input capacitance per side depends on the carrier. At ss -40 C
       and +50 mV cin_ratio was 0.66 on inp and 0.88 on inn against 0.79 at
       rest, because the tail node follows the stronger side.
     - low
     - None. The row is defined at small signal.
     - No run. The capacitance_match row is read at rest.
     - open, small-signal row only
   * - A-5
     - The input capacitance is sensitive to gate-to-drain wiring. The
       Miller part is about two thirds of the pin capacitance, so each fF of
       coupling counts three to four times, against about 24 fF of margin.
     - medium
     - Keep the gate routing off the drain metal.
     - The capacitance_match row at nine corners after extraction.
     - covered
   * - B-1
     - The stage is not linear over +-50 mV, which moves about 60 uA between
       the pair devices. At ss -40 C the low-side load fell to 11.7 uA, the
       peak gain rose to 4.93 V/V and that side's capacitance to 1.28 times
       140 fF.
     - high
     - The input range is stated as +-20 mV, which with a 3 sigma offset of
       about 9 mV keeps the stage within +-30 mV.
     - The carrier deck to +-30 mV at nine corners and three supplies, and
       tests/test_input_pair_margins.py. The capacitance at the peak is not
       measured.
     - open, range stated in the input_pair note
   * - B-2
     - The tail runs 12 % low at ss -40 C. XM5 sits at 0.22 V of Vds against
       0.42 V on XM6, so the tail gives 264 uA for 300 uA and the bleed
       fraction drifts from 0.50 to 0.54.
     - medium
     - XM5 to XM7 at L = 2 um with twice the width, not taken. It grew the
       block from 911 to 1950 um2 and broke the latch-up rule LU.b, while
       every row holds at 1 um.
     - The supply and gain rows at nine corners.
     - open, not taken
   * - B-3
     - At an input common mode of 0.80 V the pair loses saturation at
       ff 85 C, with -12 mV of margin at +50 mV. The gain holds at 3.12 V/V,
       with mean - 3 sigma at 3.04 V/V.
     - low
     - None at the testbench's 0.75 V. Later changes must not lower the
       outputs or raise the tail node.
     - No run. The testbenches hold 0.75 V.
     - noted
   * - B-4
     - The bleed devices have thin headroom at the peak, 26 mV of Vsd margin
       at ff 85 C, 0.70 V and +50 mV.
     - low
     - Keep the outputs from rising. Wider bleed devices cost noise.
     - tests/test_input_pair_margins.py holds bleed_margin_mv above 20 mV at
       +-30 mV (least 36.6 mV at ff 85 C and 1.32 V).
     - covered within +-30 mV
   * - B-5
     - Noise rises at the carrier peak, to 9.47 to 9.69 nV/rtHz at +50 mV
       against 8.56 at rest.
     - low
     - The +-20 mV input range of B-1.
     - The noise row, at rest only.
     - noted
   * - C-1
     - The gain row fails at low supply, with 2.85 V/V at ff 85 C and 1.08 V
       and 2.96 V/V at tt 85 C extracted. The outputs hang from vdd through
       the loads' Vgs, so the pair reaches triode as the supply falls.
     - high
     - Each load in its own isolated p-well with its body on its source,
       the pair at 34 um by 0.2 um and the bleed at 24 um.
     - The gain_supply row, 3.0 to 5.0 V/V at 1.08 V and 1.32 V at nine
       corners (least 3.275 V/V at ff 85 C and 1.08 V).
     - fixed
   * - C-2
     - XM1 alone owned both ends of the pair's row. Each dummy sat on its own
       active, so the drains differed (8.65 against 7.22 um2), and the model
       has no stress terms that would show the offset.
     - medium
     - One diffusion with a dummy gate at each end and the order
       A B B A B A A B, so each device owns one end. Both inputs leave the
       left edge side by side.
     - tests/test_layout.py (exact centroid, one end each, interior and equal
       drains). The extraction gives 6.46 um2 on each drain.
     - fixed
   * - C-3
     - The capacitance row read one pin. With 60 fF added from inn to vss the
       bench still printed 0.773, while inn read 1.20.
     - medium
     - ac.sp prints cin_ratio for each pin, both judged, and cin_split for
       their difference.
     - The capacitance_balance row and tests/test_input_pair_benches.py with
       60 fF on either pin.
     - fixed
   * - C-4
     - The gain was printed as a magnitude, and nothing measured offset. The
       block with inp and inn swapped passed every row, and XM10 at 18 um in
       place of 16 um gave 3.65 mV of offset with every row met.
     - high
     - The gain is the real part at 10 kHz, positive for a positive input.
       offset.sp servoes the output to zero and prints the input.
     - The planted fault inverted_inputs (gain row at -3.8 V/V), the offset
       and offset_systematic rows, and tests/test_input_pair_benches.py.
     - fixed
   * - C-5
     - The layout has no check of its own. A copy without both end dummies,
       and one without the top side of the pair's guard ring, each ended in
       SIGNOFF PASS.
     - medium
     - The layout check comes with the MIM array's and covers both blocks.
     - Pending row layout:check:input_pair.
     - open (not built yet)
   * - C-6
     - study.parse took nan and inf as figures, so worst() could order a
       list holding a NaN.
     - low
     - parse refuses a figure that is not finite, and worst() refuses to
       order one.
     - tests/test_study.py.
     - fixed
   * - D-1
     - The offset row fails at 0.13 um, with -11.1 / +8.6 mV on the
       schematic and -9.26 / +9.10 mV extracted. A 2 nm length draw moves the
       offset 2.06 mV at 0.13 um and 0.58 mV at 0.25 um.
     - high
     - The pair at 0.2 um.
     - The offset row (-5.84 / +6.49 mV extracted).
     - fixed
   * - D-2
     - The offset depends on how the extraction splits the pair. One
       8-finger device gave 3.74 mV of sigma, four 2-finger devices 2.95 mV
       and eight fingers 2.62 mV (200 seeds).
     - medium
     - Size against the schematic, which is the pessimistic form.
     - The offset sweeps of the input_pair note and the offset row.
     - noted
   * - D-3
     - The pins' capacitances split under mismatch, because the Miller part
       follows each side's gain. 13 of 40 samples fell outside +-0.02 at
       tt 27 C.
     - high
     - None in the circuit. The split follows the offset, which the offset
       row bounds.
     - tests/test_input_pair_benches.py, a listed miss (-0.053 / +0.042 at
       tt -40 C in the final design).
     - open, listed miss
   * - D-4
     - The stage is not linear at the ends of the carrier. At ss -40 C and
       1.32 V the load fell to 15.3 uA at +-30 mV and the gain rose to
       4.90 V/V against 4.02 V/V at rest.
     - medium
     - With the body tie the bleed keeps the earlier share of the current
       (23.9 uA and at most 4.61 V/V in the final design).
     - tests/test_input_pair_margins.py at three supplies.
     - fixed
   * - D-5
     - The carrier deck hid gain expansion and the bleed's margin. gain_end
       was the smaller end slope, and the bleed had no margin figure.
     - medium
     - carrier.sp prints both end slopes and bleed_margin_mv.
     - tests/test_input_pair_margins.py.
     - fixed
   * - D-6
     - One-sided coupling from an input to an output moves the balance.
       0.55 fF from inp to outn alone takes the whole +-0.02 at ss 27 C and
       1.32 V.
     - medium
     - Both inputs leave on one edge with the same neighbours.
     - The capacitance_balance row (0.0013 extracted at every corner).
     - fixed
   * - D-7
     - offset_systematic and cin_split are exactly 0 on the symmetric
       schematic, so they cannot fail there.
     - low
     - Both are judged on the extracted netlist.
     - tests/test_input_pair_benches.py (each responds to a one-sided
       change).
     - noted
   * - D-8
     - The noise at 1 MHz is mostly flicker, about 7.5 of 8.7 nV/rtHz at
       ss 85 C and 1.08 V.
     - low
     - The longer pair of the final design has more area.
     - The noise row (at most 8.95 nV/rtHz).
     - noted
   * - D-9
     - The bleed current rises from 74.7 to 84.8 uA between 1.08 V and
       1.32 V at ss -40 C, and XM7 had 27 mV of margin at ss 85 C and
       1.08 V.
     - low
     - None taken. XM7 has 108 mV of margin in the final design.
     - The carrier tests at three supplies.
     - open, small
   * - D-10
     - 40 fixed seeds understate sigma, 3.29 mV against 3.74 mV over 200
       seeds at 0.13 um.
     - low
     - The row keeps its 40 seeds. The final design was also run with 200
       (E-7).
     - The input_pair note gives both.
     - noted
   * - E-1
     - Per-finger extraction might raise the pin capacitance past the row.
       The pair written as ng=1 m=8 reads 1.025 at ff -40 C and 1.32 V on the
       schematic, against 0.782 with ng=8.
     - high
     - None needed. signoff's extraction writes each finger with its drawn
       diffusion and pre_layout=0, and read 0.823 against 0.718 on the
       schematic at the earlier sizes.
     - The capacitance_match row (0.832 to 0.875 extracted).
     - not a fault in this flow
   * - E-2
     - The balance row holds only the nominal split. The sigma of cin_split
       is 0.0125 at tt 27 C and 0.0229 at ss -40 C and 1.32 V (200 seeds).
     - medium
     - As D-3.
     - As D-3.
     - open, listed miss
   * - E-3
     - 0.56 fF of unmatched coupling from inp to outn alone gives cin_split
       0.020 at ss -40 C and 1.32 V.
     - medium
     - As D-6.
     - The capacitance_balance row.
     - fixed
   * - E-4
     - The kit's isolbox model gives false operating points. ngspice 45
       found outputs at -66 mV and 3.3 A of supply current at ss 85 C and
       1.08 V, at 6 of 27 points and with no warning, from its
       reverse-leakage diodes (n = 100).
     - medium
     - The testbenches model the junction as a capacitance alone.
     - tests/test_layout.py holds the capacitance to the drawn well.
     - fixed
   * - E-5
     - Magic extracts no p-well to nBuLay junction, so 36 to 40 fF per
       output is missing. It lowers the bandwidth from 254.6 to 228.4 MHz at
       ss 85 C and 1.32 V and moves no other row.
     - low
     - The ac and noise testbenches add 41 fF from each output to vdd.
     - Pending tool row layout:well_junction and tests/test_layout.py.
     - open, tool
   * - E-6
     - The pair's margin depends on the input common mode. At ff 85 C,
       1.08 V and +30 mV it is 11.7 mV at 0.75 V and -6.3 mV at 0.77 V.
     - medium
     - The input common mode is stated as 0.75 V within about 15 mV at the
       low supply.
     - No run. The testbenches and the crossings hold 0.75 V.
     - open, stated
   * - E-7
     - 40 fixed seeds understate sigma, 2.23 mV on the schematic against
       2.59 mV over 200 seeds (-8.01 / +7.52 mV).
     - low
     - None needed. Both stay inside +-9 mV.
     - The offset row and the input_pair note.
     - noted
   * - E-8
     - With ibias absent, switching off lifts the outputs 0.47 V above vdd
       for a 100 ns fall at ss -40 C and 1.32 V, close to forward bias of the
       p-well to its ring. Nothing feeds the junction once vdd has fallen,
       so there is no latch.
     - low
     - The input_pair note asks that ibias fall with vdd.
     - No run.
     - noted
   * - F-1
     - nf = ceil(W / 5 um) has no fixed point for some PMOS devices. At
       L = 0.5 um, 50 uA and gm/ID 12 the lookup asks for 30.011 um at 6
       fingers, which needs 7, and for 29.800 um at 7, which fits 6.
     - high
     - The width is solved at one finger count after another, and the first
       count whose fingers fit 5 um is kept.
     - tests/test_tables.py and the bias proof's PMOS point at gm/ID 12.
     - fixed
   * - F-2
     - Fingers narrower than 1 um were refused, but 10 uA bias devices and
       switches need them. The width effect below 1 um changes sign with
       corner (NMOS VGS at 0.3 um -6.1 mV at tt, +8.1 mV at ss -40 C).
     - high
     - Finger widths of 0.15, 0.3 and 0.5 um added.
     - tests/test_lookup_accuracy.py at a 0.4 um finger, and
       tests/test_tables.py below 0.15 um.
     - fixed
   * - F-3
     - Fingers wider than 5 um are outside the tables, and nothing tied a
       drawn device to the tool's finger count. A 19.75 um PMOS finger
       carries 34 % less current per width than a 4.94 um finger, and the
       input_pair bleed in 2 fingers carries 3.1 % less than in 5.
     - high
     - The tool sizes with fingers of at most 5 um, and the design files
       carry the finger count that the tool writes.
     - The OTA design procedure and siegm.capmatch (tests/test_capmatch.py).
       input_pair keeps its bleed of 2 fingers of 12 um (K-1), and
       design/miller_ota.toml comes at step 5.
     - open
   * - F-4
     - The drain junction of one-finger devices is about 1.8 times too high
       for shared drains (0.328 against 0.182 fF/um at L = 0.5 um). The
       overlap's outer fringe also left the bias proof's fT 10 % low.
     - medium
     - The junction is kept in three parts and scaled for the finger count,
       and a device of two 5 um fingers measures the fringe.
     - tests/test_hand_checks.py (within 0.03 % of ngspice AC) and
       tests/test_lookup_accuracy.py (cgg of 4 fingers within 0.1 %).
     - fixed
   * - F-5
     - The finger rule breaks unit-finger current mirrors. A 120/1 um tail
       in 5 um fingers from a 4/1 um reference gives +5.7 % at tt and
       +7.7 % at ss -40 C, and a 15/2 um output +13.0 % and +20.5 %.
     - medium
     - Mirror outputs keep the finger width of their reference, and the
       finger count sets the ratio.
     - tests/test_equations.py (tail and diode at one finger width, 31 to
       5). The second stage mirrors the bottom loads at another finger
       width.
     - open for the second stage
   * - F-6
     - The interpolation test left out the case that failed. The width
       effect at gm/ID 6 is 17.5 mV at tt and 23.1 mV at ss -40 C between 1
       and 5 um fingers.
     - low
     - gm/ID 6 added, with VGS within 3 mV and cgg/W within 5 % at three
       corners.
     - tests/test_lookup_accuracy.py.
     - fixed
   * - S1
     - A triode NMOS as Rz does not track 1/gm2. It gave 327 ohm at ff 85 C
       and 2.55 kOhm at ss -40 C, and the step took 11.1 ns at ss -40 C.
     - high
     - Rz is an rppd poly resistor of about 870 ohm.
     - The equations take Rz as rppd at its paired corner, and the GBW proof
       runs that netlist. The phase margin and settling rows come at steps 6
       and 7.
     - covered (GBW proof), open (rows not built yet)
   * - S2
     - The DC gain at ff 85 C falls below the architecture's budget, with
       51.9 dB against 55.5 dB expected, the cascode at 0.16 V of Vds against
       0.22 V of vdsat.
     - high
     - vcmi at 0.35 V and 2 MOhm rhigh gave 53.6 dB, and 53.0 dB with PMOS
       gm/gds held at 50.
     - tests/test_equations.py (ss -40 C within 1 dB, ff 85 C 1.9 dB apart
       as a listed miss). The GBW proof (DC gain within 0.3 dB). The dc_gain
       row at step 6.
     - open (row not built yet)
   * - S3
     - beta is 0.38 to 0.42, not 0.57, because the L = 0.5 um pair with its
       Miller Cgd loads the summing node.
     - medium
     - Cin from the lookup, never a constant.
     - tests/test_equations.py (Cin doubles with the pair). The GBW proof
       (beta at 10 kHz within 2 %).
     - covered (GBW proof), listed miss against the study (EQ-4)
   * - S4
     - The current budget was 1.5 mA, while every row held at 0.87 to
       0.99 mA.
     - info
     - The optimiser starts from the study's point with a goal near 1 mA.
     - tests/test_equations.py (0.865 to 0.981 mA predicted). The optimiser
       at step 5 (pending row sizing:optimiser).
     - open (optimiser not built yet)
   * - R3-1
     - C1 leaves out the damping capacitors. With them the second pole is
       22 % lower, with about 60 degrees of phase margin and 10.3 ns of
       settling at ss 85 C.
     - high
     - C1 counts the damping capacitors and the rhigh body, and gm2, Cc and
       Rz are sized against it.
     - tests/test_equations.py (C1 drops by the damping capacitor without
       it). The GBW proof runs the netlist with them. The optimiser at
       step 5.
     - covered (GBW proof), open (optimiser not built yet)
   * - R3-2
     - The 10 kHz beta was used at the crossover, where the first-stage gain
       is about 0.3 rather than 12 to 30.
     - medium
     - The 10 kHz beta serves A = T/beta alone. Everything else takes beta
       at the crossover.
     - tests/test_equations.py (beta at the crossover by iteration). The GBW
       proof (beta and crossover within 2.6 %).
     - covered
   * - R3-3
     - Neither the study nor the optimiser had passive corners. cap_wcs
       moves the ss 85 C step by 0.3 to 0.7 ns, and res_bcs brings rhigh
       near 1.3 MOhm at ff 85 C.
     - medium
     - Every passive is paired with the transistor corner as the limits pair
       them.
     - tests/test_passives.py and tests/test_equations.py. The optimiser's
       worst corner at step 5.
     - open (optimiser not built yet)
   * - R3-4
     - The noise budget left out the OTA, whose sampled noise is 16 to
       19 uVrms in band at the study's point.
     - medium (stretch)
     - The OTA term is in the budget and the optimiser's noise goal.
     - tests/test_equations.py (17.34 uVrms in closed form, 16.3 to 21.1 uVrms for
       the study). The noise bench at step 6.
     - open (bench not built yet)
   * - R3-5
     - The small first-stage loads set the offset, about 8 mV at 3 sigma for
       loads of 1.86 um by 0.5 um.
     - medium (stretch)
     - Loads of 15 um2 or more with W/L kept, and the optimiser holds the
       offset.
     - tests/test_equations.py (the load term in closed form). The optimiser at
       step 5 and the 40-sample offset row.
     - open (optimiser and row not built yet)
   * - EQ-1
     - The damped first-stage common-mode loop has a slow tail. It is
       overdamped (damping 2.0 to 3.4), but the outputs overshoot by about
       30 % and reach 1 % only after 450 to 1140 ns.
     - medium
     - A larger damping capacitor against the load gates, or smaller
       resistors, judged with the common-mode disturbance bench.
     - The figure cm_settle_ns of the equations. The disturbance bench at
       step 7 (pending row sc_integrator:spec:cm_settling).
     - open
   * - EQ-2
     - The study's sizes miss the phase margin and settling rows once the
       damping capacitors and passive corners count, with 47.7 degrees at
       ff 85 C and 12.0 ns at ss 85 C.
     - high
     - Resize gm2, Cc and Rz against the loaded C1 at the paired corners.
     - The optimiser's design: 65.1 degrees and 7.98 ns (envelope) at its
       worst corners predicted, 67.6 degrees and 7.09 ns simulated in the
       design proof at nine corners.
     - fixed in design/miller_ota.toml
   * - EQ-3
     - The cascode leaves saturation at 85 C, 78 mV short of vdsat at
       ff 85 C and 37 mV at tt 85 C, while the gain still reads 54.94 dB.
     - high
     - A headroom constraint on every device at every corner in the
       optimiser, with x_v as a variable.
     - The optimiser's target: design/miller_ota.toml leaves 0.03 mV at
       ff -40 C, the least over nine corners (predicted). A margin of 50 mV
       was not reached in 12 polish steps (OPT-4).
     - fixed at 0 mV, open for a margin
   * - EQ-4
     - beta at 10 kHz is predicted at 0.20 to 0.27 against the study's 0.38
       to 0.42, because the first-stage gain there is 44 to 65, not 12 to
       30. The GBW proof simulates 0.206 to 0.267.
     - medium
     - None in the equations. A lower beta at 10 kHz serves only A = T/beta,
       which the loop bench measures.
     - tests/test_equations.py (strict xfail against the study) and the GBW
       proof.
     - open, listed miss against the study
   * - EQ-5
     - The architecture's offset budget reads the kit's mismatch
       coefficient as the difference of a pair. The study's loads then give
       11.5 mV at 3 sigma, not 8 mV.
     - low
     - The equations draw each device's terms from the kit's mismatch file.
     - tests/test_equations.py (hand check of the load term).
     - fixed in the equations
   * - G-1
     - Tying the pair's n-well to its source costs DC gain at 85 C. Its
       threshold falls by 71 mV at ff 85 C, and the gain fell by 2.2 to
       2.5 dB at 85 C (simulated).
     - high
     - The pair's n-well stays at vdd, and the lookup interpolates over VSB.
     - The equations (54.94 dB at ff 85 C with the well at vdd). The
       dc_gain row at step 6.
     - fixed (change dropped)
   * - G-2
     - The cascode's isolated p-well gives no headroom. At a fixed cascode
       bias X rises, and the cascode's VDS minus vdsat went from -0.071 to
       -0.101 V at ff 85 C (simulated).
     - medium
     - The cascodes stay in the substrate. The headroom needs a cascode bias
       that tracks the first-stage output.
     - EQ-3.
     - fixed (change dropped), headroom open as EQ-3
   * - G-3
     - At power-up the isolated p-well couples vdd onto X. A 1 us vdd ramp
       before ibias at ss -40 C forward-biased the cascode's drain junction
       by 0.69 V (simulated). That junction is the emitter of a vertical NPN
       that the models lack.
     - medium
     - No isolated well in miller_ota.
     - None needed.
     - fixed (change dropped)
   * - G-4
     - The architecture did not say how the wells reach the extracted
       netlist. The kit's LVS extracts an isolbox device with leakage
       diodes, and the pair's n-well junction has no kit model.
     - medium
     - No new wells in miller_ota.
     - None needed. The input_pair wells stay under the tool row
       layout:well_junction.
     - fixed (change dropped)
   * - G-5
     - The VSB grid also fails other devices. The NMOS switches at vcmi and
       the transmission gates, which pass 0.1 to 1.1 V, fall between or
       beyond the grid points.
     - low
     - The lookup interpolates over VSB. VSB above 0.6 V stays an error.
     - tests/test_lookup_accuracy.py at VSB 0.1, 0.15 and 0.45 V. The
       switches are not sized yet (H-2).
     - fixed within 0.6 V, open above it
   * - G-6
     - The new wells lacked layout rules and checks (isolated NMOS and
       nBuLay rules, an antenna diode for the cascode gate, a pair ring on
       the tail net).
     - low
     - No new wells in miller_ota.
     - None needed.
     - fixed (change dropped)
   * - H-1
     - The input_pair diode loads lie outside the VSB range. With their
       bodies at vss they run at VSB = 0.58 to 0.80 V, which the lookup
       refuses.
     - high
     - None needed. Each load's body is on its source, at VSB = 0.
     - The input_pair note.
     - not a fault of this design
   * - H-2
     - The transmission gates lie outside the VSB range. The input gates
       pass 0.1 to 1.1 V and the CMFB gates 0.35 to 0.85 V, and at 0.65 V
       the refused NMOS carries 12 to 44 % of the gate's conductance
       (simulated).
     - high
     - VSB points up to 1.2 V before the tool sizes the switches.
     - The switch sizing, not built yet.
     - open
   * - H-3
     - The VDS interpolation was far off at the cascode's VDS. At
       VDS = 0.16 V gm/gds read 22 to 29 % low and VGS 5.5 to 6.4 mV low at
       gm/ID 10 to 15 (simulated).
     - high
     - VDS points at 0.075, 0.15, 0.25 and 0.35 V, and a monotone cubic over
       VDS.
     - tests/test_lookup_accuracy.py at VDS = 0.03, 0.13 and 0.16 V, and the
       bias proof's point at VDS = 0.16 V.
     - fixed
   * - H-4
     - The VSB parabola misses in weak inversion at long L. A PMOS at
       ss -40 C, L = 2 um and VBS = 0.15 V reads gm/gds +6.0 % and cgg/W
       -3.5 % at VDS = 0.02 V, and VGS at gm/ID 24 against a peak of 24.0
       is 11.5 mV off.
     - medium
     - VSB points at 0.15 and 0.45 V would bring it to about 4 % at 5/3 of
       the build time, which was not taken. A gm/ID near the peak should be
       refused.
     - tests/test_lookup_accuracy.py, a listed miss. The gm/ID near the peak
       is not covered.
     - open, listed miss
   * - H-5
     - VSB at the edge of the range has a tolerance of 1e-9 V alone, so a
       finite-difference step of the optimiser at a switch to vcmo would
       stop it.
     - medium
     - The optimiser must keep VSB inside the range. The lookup still
       refuses anything outside it.
     - tests/test_tables.py (0.6 + 1e-6 and -1e-6 V refused). The
       optimiser at step 5.
     - open
   * - H-6
     - No proof ran at a VSB off zero, and nothing would catch a sign slip of
       the PMOS body.
     - medium
     - The bias proof gained a PMOS point at VBS = 0.38 V and an NMOS point
       at VSB = 0.25 V, with gmb at every point. The architecture's fault
       list is fixed, so no fault was planted.
     - The bias proof (gmb within 0.4 %) and tests/test_proof.py.
     - fixed
   * - H-7
     - figures() returned 0-d arrays for a single point, on which json.dumps
       failed.
     - low
     - Plain floats for a single point.
     - tests/test_tables.py.
     - fixed
   * - K-1
     - The noise optimum breaks the capacitance_match row, which counts the
       Miller part. At the optimum the pin carries 1.95 to 2.40 times
       140 fF, and it reaches 140 fF at 43.3 to 45.7 um, 0.53 to 0.97 dB
       above the least noise (simulated).
     - high
     - The row is the specification's and stays, although the reference
       thesis writes equation 3-26 without the Miller part. input_pair keeps
       34 um.
     - The capacitance_match row and the tool's widest pair within it.
     - open, the row bounds the width
   * - K-2
     - The stage after the pair brings the Miller part back (reference
       thesis, equation 3-21). With 10 nV/rtHz at the pair's output the
       optimum moves from 97.5 to 58.3 um, and with 20 nV/rtHz to 37.1 um
       (calculated from simulated tables).
     - medium
     - Add the next stage's noise, referred through the pin form, when that
       stage exists. It is not part of this release.
     - Not covered.
     - open
   * - K-3
     - For the 2018 array the gain row binds before the capacitance row. At
       240.6 um the gain is 5.46 V/V at ss -40 C against 5.0, which it
       reaches near 133 um (simulated).
     - medium
     - Name the rows that bound the width for each sensor case. input_pair
       is built for the thesis sensor alone.
     - Not covered. The array case serves the noise-sweep proof alone.
     - open
   * - K-4
     - The gates-held noise leaves out the pair's gate-current noise, 22 %
       of the noise power at ff -40 C, where the prediction reads 7.7 % low
       (simulated).
     - low
     - Add the gate-current term, referred through 2Cs.
     - Not covered. The noise-sweep proof runs at tt 27 C alone.
     - open
   * - K-5
     - One step of 15 % is a weak bar, because the noise stays within 0.7 %
       of its least from 78.6 to 119.6 um (simulated).
     - low
     - Also compare the noise at the predicted width with the least.
     - The noise-sweep proof prints both.
     - noted
   * - K-6
     - The kit's operating-point gate capacitances leave out the overlaps.
       At 104 um cgg is 41.4 fF, cgsol 45.2 fF and cgdol 43.4 fF, 130.0 fF
       in all as the AC measurement reads (simulated).
     - low
     - None needed. The tables keep cgsol and cgdol and add them.
     - tests/test_capmatch.py (the pin at 34 um within 2 % of 104.3 fF;
       until commit b895ee7 pytest's default absolute tolerance of 1e-12
       let this and the other capacitance checks pass whatever their value,
       and they now compare relatively only).
     - not a fault of the tool
   * - K-7
     - A noisy bias network for the sense nodes flattens the optimum. With
       the 2018 design's 10 MOhm bias resistors the noise is 39.1 nV/rtHz at
       240.6 um against 40.4 nV/rtHz at 45 um (simulated).
     - low
     - Put the bias network into the sensor case when one matters.
     - Not covered. The proof biases through inductors.
     - open
   * - T1
     - The slew rate was twice too high. Each side's output moved at 0.13 to
       0.18 V/ns while the pair was steered, against 0.24 to 0.32 V/ns from
       the formula (simulated).
     - high
     - Each side's Cc gets half the tail current, and the slewing is part of
       the network in time.
     - tests/test_settling.py (0.1373 V/ns) and the settling proof.
     - fixed
   * - T2
     - The linear settling read 16 to 20 % slow, and the jump through Ci was
       not counted. The 5 mV step settled in 8.79 ns at tt 27 C against
       10.32 ns predicted (simulated).
     - high
     - The nodal network of both halves, in which beta's phase and the jump
       through Ci follow from the capacitances.
     - The settling proof (5 mV steps within 2.7 %) and
       tests/test_settling.py.
     - fixed
   * - T3
     - The lookup read between the short grid lengths. The kit's current per
       width rises with L from 0.18 to 0.25 um, so the straight step over
       log L read ID/W 5.2 % low at 0.3 um and VGS 3.55 mV off at 0.2 um
       (simulated), and up to 9.6 % low at 0.2 um, ff 85 C, gm/ID 22.
     - medium
     - A cubic over log L through four grid lengths, 0.2 um on the grid,
       and every drawn length refused unless it is a grid length.
     - tests/test_lookup_accuracy.py (seven lengths, both devices, three
       corners, gm/ID 4 to 24: within 0.75 % in ID/W and 0.59 mV),
       tests/test_design.py.
     - fixed
   * - T4
     - The drawn layout was not held to its plan. The Metal1 vdd bar under
       the bleed sources drawn a quarter thinner than BAR passed DRC, LVS,
       extraction and every row with identical figures (fault draw).
     - low
     - A test of every supply shape of input_pair against the width rule
       the generator states.
     - tests/test_layout.py and the thin_vdd_bar fault.
     - fixed
   * - P-1
     - siegm.plots drawing six panels in place of three escaped every gate,
       because the plots did not run in CI (fault draw).
     - low
     - matplotlib in the test extras and a test of the three panels and
       their curves.
     - tests/test_plots.py.
     - fixed
   * - OPT-1
     - SLSQP did not find a design. With the worst corner of each target as
       one constraint and the last exit of the band as the settling, its
       finite differences jumped, and ten steps from the start point
       lowered the current to 0.39 mA while the settling grew to 17 ns (a
       polish run outside the optimiser).
     - high
     - Each target at each corner a constraint of its own, kept inside by
       0.05 of its scale, and the envelope settling time, which moves
       smoothly with the design.
     - The default run finds design/miller_ota.toml; tests/test_optimise.py
       (a case just past each target, the worst corner in both orders).
     - fixed
   * - OPT-2
     - The settling bench broke into a numerical oscillation 59 ns into the
       design's run at tt 27 C with the trapezoidal rule, and an abstol of
       10 fA stalled Newton (8184 time points for the first 3 ns).
     - medium
     - Gear's method, abstol 1 pA, vntol 0.1 uV. The study's step moved by
       0.4 ps.
     - The settling and design proofs, with their half-step check.
     - fixed
   * - OPT-3
     - The CMFB law's replica carried its share at the case's corner, so at
       ff 85 C the design's outputs sat 26 mV below vcmo and the bench
       stopped on the input common mode (finding 1's guard).
     - medium
     - The replica carries the share of the simulated corner.
     - The GBW, settling and design proofs print the common modes; the
       guard stops a run outside 20 mV.
     - fixed in the benches; the real CMFB's reference is pending row
       sc_integrator:spec:output_cm
   * - OPT-4
     - The cost of 50 mV on every device is not known. The polish with that
       target reached 0.4 mV in 12 steps.
     - low
     - None yet. A search with that target from the start would answer it.
     - The optimiser's report.
     - open
   * - OPT-5
     - The design's 0.5 V step at ss -40 C is predicted 19.4 % late
       (7.77 against 6.51 ns). Its trough lies 0.11 mV deeper in the model,
       across the band's edge, and its ring is about 30 % high from the
       first peak on, which the other cases do not show.
     - medium
     - None found. The envelope settling the optimiser holds lies above
       both.
     - Listed misses of the settling and design proofs.
     - open
   * - OPT-6
     - The optimiser did not give the committed design in CI. With OpenBLAS
       on two threads the polish ended at 0.6857 mA against the file's
       0.6845 mA; the tables, the 40 trials and the figures of the design
       at its corners were the same.
     - high
     - The command keeps OpenBLAS to one thread; on two cores it then gives
       the file again.
     - `python3 -m siegm.optimise --compare` in CI (make check-design).
     - fixed
   * - ST-1
     - The pair's common source carries charge when the pair steers.
       Without that node the model stayed steered 0.3 ns longer and settled
       6 % late at tt 27 C (simulated).
     - medium
     - The common source is a node of the network, with the pair's Cgs to
       it.
     - The settling proof, with the steered time beside each run.
     - fixed
   * - ST-2
     - A half circuit misses a second stage that runs out of current. It
       read the search case up to 25 % off (simulated).
     - high
     - Both halves with the testbench's CMFB law.
     - The settling proof on tests/cases/ota/search.toml.
     - fixed
   * - ST-3
     - The last exit of the band jumps by half a period near the band's
       edge. The search case at ff 85 C reads 8.28 ns predicted against
       6.83 ns simulated (+21 %) from an error of 0.03 % of the step.
     - medium
     - None in the model. The optimiser must keep a margin larger than such
       a jump, or judge the ring's peaks as well.
     - A listed miss of the settling proof.
     - open
