# input_pair

input_pair is the input stage of the capacitive front end: an NMOS differential pair with diode-connected NMOS loads and an NMOS tail mirrored from a 10 uA reference (reference thesis, section 4.2.1). The sense nodes drive the gates directly, so the gate capacitance is matched to the sensor (reference thesis, section 3.1.3, equation 3-26) and the noise of the pair sets the noise floor of the readout. A PMOS current source feeds about half of each pair device's current, so that the diode loads run at a lower current and the stage reaches its gain with the inputs at 0.75 V.

| port | direction | note |
|---|---|---|
| inp, inn | in | sense nodes, biased by the testbench at 0.75 V |
| outp, outn | out | diode-load outputs, 0.58 to 0.68 V over the corners |
| ibias | in | 10 uA into the diode-connected mirror device |
| vdd, vss | supply | 1.2 V, 0 V |

## Sizes

design/input_pair.toml holds the sizes and cells/input_pair.spice is rendered from it. NMOS bulks are on vss and the PMOS devices share one n-well on vdd.

| device | role | type | W | L | fingers |
|---|---|---|---|---|---|
| XM1, XM2 | pair | nmos | 38 um | 0.18 um | 8 |
| XM3, XM4 | diode loads, drain and gate on vdd | nmos | 10 um | 2.0 um | 2 |
| XM5 | tail | nmos | 120 um | 1.0 um | 30 |
| XM6 | mirror diode | nmos | 4 um | 1.0 um | 1 |
| XM7 | bleed reference, 10 uA into pbias | nmos | 4 um | 1.0 um | 1 |
| XM8 | bleed mirror diode on pbias | pmos | 2 um | 2.0 um | 1 |
| XM9, XM10 | bleed current sources into outn, outp | pmos | 16 um | 2.0 um | 2 |

The tail mirrors 30 times the reference, so the pair carries 300 uA. The bleed mirror has a ratio of 8, so each load carries about 70 uA of its pair device's 145 uA. The block draws about 310 uA at tt.

## Hand calculation

The operating point of the schematic at tt and 27 C comes from

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/op.sp --corners tt_27

| quantity | value |
|---|---|
| ID of one pair device, of one load, of one bleed device | 145 uA, 71 uA, 74 uA |
| gm1, gds1 | 2.465 mS, 0.200 mS |
| gm3, gmb3, gds3 of one load | 0.475 mS, 0.046 mS, 0.014 mS |
| gds9 of one bleed device | 0.005 mS |
| Cgs + overlap, Cgb, Cgd + overlap of one pair device | 32.4 fF, 3.4 fF, 16.7 fF |
| output, tail node | 0.628 V, 0.295 V |

The loaded gain is gm1 / (gm3 + gmb3 + gds1 + gds3 + gds9) = 2.465 / 0.739 = 3.33, and the ac testbench gives 3.334 on the same schematic. Note that gds1 is still more than a third of the load's conductance, because the pair at L = 0.18 um has a self-gain of only 12.

The capacitance that the sensor sees at one pin is Cgs + Cgb + (1 + Av) Cgd = 32.4 + 3.4 + 4.33 x 16.7 = 108 fF, and the ac testbench reads 108 fF (cin_ratio 0.773). The Miller part is 72 fF, twice the channel part, so the thesis form Cgs + Cgd alone (49 fF) is far from what the pin sees.

### Width by capacitance matching

The width of the pair was swept in 15 % steps at tt and 27 C with every other size fixed, and the sensor-referred noise was formed from the testbench figures as vn (2Cs + Cp + Cin) / (2Cs) with the reference sensor (Cs = 20 fF, Cp = 100 fF):

    python3 -m siegm.study design/input_pair.toml --corners tt_27 --sort sensor_nv_tt \
        --set pair.w_um=18.89,21.73,24.99,28.73,33.04,38.0,43.7,50.25,57.79,66.46,76.43

| W (um) | 28.73 | 33.04 | 38.0 | 43.7 | 50.25 | 57.79 |
|---|---|---|---|---|---|---|
| vn (nV/rtHz) | 8.52 | 7.96 | 7.45 | 6.97 | 6.53 | 6.13 |
| cin_ratio | 0.579 | 0.669 | 0.773 | 0.893 | 1.031 | 1.191 |
| sensor-referred (nV/rtHz) | 47.10 | 46.52 | 46.20 | 46.17 | 46.43 | 47.00 |

The minimum lies at 43.7 um, so eta = 0.89. Equation 3-26 written with the capacitance at the pin (2.85 fF per um of width) gives W_opt = 0.89 x 140 fF / 2.85 fF/um = 44 um. Extraction adds about 0.09 to cin_ratio (see Sign-off), which would put the optimum at 0.98 of the capacitance row, so we take one step below, 38 um, at a cost of 0.07 % in sensor-referred noise. Written in the thesis form with Cgs + Cgd alone (1.29 fF/um) the same equation would give 97 um, six steps above the simulated minimum, which is the error that finding 4 of the design review predicts. The result lies between the thermal bound of equation 3-33 (eta = 1/3, 16 um) and the flicker bound of equation 3-23 (eta = 1, 49 um).

### Loads and bleed

The loads are 2.0 um long rather than twice the pair length. The flicker noise of a short load is referred to the input through (gm3/gm1)^2, and with L3 = 2 L1 and the pair at 46 um by 0.18 um the noise row reached 9.95 to 11.8 nV/rtHz at the worst corner in attempt 1 below. A 2 um load has ten times the gate area, and (gm + gmb)/ID of an NMOS at a fixed Vgs falls as L grows, so the long load also raises the gain a little.

The bleed takes about half of each pair device's current past the load. The load then runs at half the current with nearly the same Vgs, so its gm falls and the output stays high enough for the pair. The bleed devices are 2 um long and run with 0.12 V or more of Vsd above their saturation voltage at every corner (least at ff 85 C), so their output conductance (5 uS) costs under 1 % of gain. Their noise, mostly flicker, adds to the input through (gm9/gm1)^2. The design review put their share at 2.2 nV/rtHz, added in quadrature, of the 8.56 nV/rtHz of the worst corner on the schematic. The ratio is held below 60 %, because a larger bleed starves the load on the low side of a carrier swing.

### Headroom

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/op.sp \
        --corners tt_27,ss_m40,ss_85,ff_m40,ff_85

| corner | output | tail node | pair Vds / Vdsat | tail Vds / Vdsat | bleed Vsd / Vsdsat |
|---|---|---|---|---|---|
| tt 27 C | 0.628 V | 0.295 V | 0.333 / 0.136 V | 0.295 / 0.154 V | 0.572 / 0.391 V |
| ss -40 C | 0.617 V | 0.219 V | 0.398 / 0.108 V | 0.219 / 0.125 V | 0.583 / 0.332 V |
| ss 85 C | 0.577 V | 0.276 V | 0.301 / 0.150 V | 0.276 / 0.181 V | 0.623 / 0.429 V |
| ff -40 C | 0.679 V | 0.309 V | 0.370 / 0.116 V | 0.309 / 0.125 V | 0.521 / 0.344 V |
| ff 85 C | 0.639 V | 0.368 V | 0.271 / 0.159 V | 0.368 / 0.181 V | 0.561 / 0.434 V |

The ss and -40 C corner that the architecture named is not the tight one for the pair. The pair is closest to triode at ff and 85 C, where its threshold falls and the tail node rises. The tail is tightest at ss and -40 C, and the design review put the lowest input common mode there at about 0.63 V, where the tail leaves saturation (finding A-3).

The differential input of this stage must stay within +-20 mV (the sense signal and any carrier imbalance at the sense nodes). The loads carry only about half the pair current, so a larger input starves the load on the low side. With a 3 sigma input offset of about 9 mV (the design review's Monte Carlo gave a sigma of 2.9 mV) the stage then sees up to +-30 mV, which the carrier deck sweeps:

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/carrier.sp \
        --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85

At +-30 mV the least load current is 30 uA (ss -40 C), the least pair margin above Vdsat is 63 mV (ff 85 C), and the incremental gain at the ends of the sweep lies between 3.26 and 3.81 V/V. tests/test_input_pair_margins.py holds the two corners. At +-50 mV and ss -40 C the design review found the low-side load down to 11.7 uA and the input capacitance of that side at 1.28 times 140 fF (8.5 uA and 1.42 with the inputs at 0.70 V), so the range is a real limit of this topology.

## Gain

Diode loads alone do not reach the gain row (3.0 to 5.0 V/V) with the inputs at 0.75 V. The pair's source sits at 0.75 V minus Vgs1, about 0.30 V, and the output must stay some 0.15 V above it for the pair to remain saturated. A diode load needs about 0.64 V of Vgs to run at a (gm + gmb)/ID near 5, which puts the output near 0.56 V. A load with a lower gm/ID needs more Vgs, and the output then falls onto the pair, whose gds1 rises steeply.

We recorded three attempts with diode loads alone, each a sweep through the block's own testbenches at tt 27 C, ss -40 C, ss 85 C, ff -40 C and ff 85 C. The figures are the worst over those corners.

1. NMOS loads at twice the pair length, as the architecture has them: pair L 0.13 to 0.35 um, pair W 20 to 60 um, load W 2 to 10 um, tail 150 or 300 uA.

        python3 -m siegm.study design/input_pair.toml --corners tt_27,ss_m40,ss_85,ff_m40,ff_85 --jobs 4 --load-twice \
            --set pair.l_um=0.13,0.18,0.26,0.35 --set pair.w_um=20.0,30.0,46.0,60.0 \
            --set load.w_um=2.0,3.0,4.5,7.0,10.0 --set tail.w_um=60.0,120.0

   Best worst-corner gain 2.20 V/V, with cin_ratio 1.04 and 10.9 nV/rtHz. With the noise, capacitance and supply rows met, 1.96 V/V.
2. PMOS diode loads in their own well, the architecture's alternative, over the same pair sizes with load W 4 to 32 um (the same command with `--load-device sg13_lv_pmos` and `--set load.w_um=4.0,7.0,12.0,20.0,32.0`). Best 2.42 V/V, with 14.5 nV/rtHz and cin_ratio 1.03. With the other rows met, 1.82 V/V.
3. Long NMOS loads (1 and 2 um) with pair L 0.18 to 0.5 um and pair W 20 to 60 um.

        python3 -m siegm.study design/input_pair.toml --corners tt_27,ss_m40,ss_85,ff_m40,ff_85 --jobs 4 \
            --set pair.l_um=0.18,0.26,0.35,0.5 --set load.l_um=1.0,2.0 --set pair.w_um=20.0,30.0,46.0,60.0 \
            --set load.w_um=6.0,9.0,12.8,18.0,26.0

   Best 2.39 V/V, with cin_ratio 1.09. With the other rows met, 2.26 V/V on the schematic (pair 46 um, load 12.8 um by 2 um), and 2.28 V/V after extraction.

These sweeps ran at commit 967b018, before the bleed existed, and the commands repeat them from a checkout of that commit. Some points (5 of attempt 1, 21 of attempt 2, 5 of attempt 3) gave no bandwidth figure at 85 C. Their loads are too narrow for the tail current, so the outputs fall onto the tail node (0.24 V against 0.21 V at ss 85 C for a 0.35 um pair with 2 um wide loads) and the gain drops below 1. They are listed in the error column of the sweep output and were not counted.

The design review of the long loads showed that a PMOS current source in parallel with each load meets the row (doc/design_review.rst, review of the input_pair changes). We took that change, with the bleed 1 um wider than the review's for more gain margin:

    python3 -m siegm.study design/input_pair.toml --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85 --jobs 6 \
        --set bleed.w_um=13.0,15.0,17.0 --set load.w_um=9.0,10.0,11.0 --set pair.w_um=38.0,42.0

A 17 um bleed gives more gain but leaves the load on the low side of a 50 mV carrier with under 10 uA at ss -40 C, and a 42 um pair puts cin_ratio near 0.98 after extraction. The chosen point (bleed 16 um, load 10 um, pair 38 um) gives 3.22 V/V or more over the nine corners on the schematic.

## Sign-off

`signoff run signoff/input_pair.toml` extracts the layout with wire resistance (parasitics = "rc") and runs the three testbenches at the nine corners. The last run ended in SIGNOFF PASS, with drc, lvs and pex passed and every row met. The figures below are those of that run (build/signoff/input_pair/spec/values.csv).

| corner | gain (V/V) | bandwidth (MHz) | cin_ratio | noise (nV/rtHz) | supply (uA) |
|---|---|---|---|---|---|
| tt 27 C | 3.354 | 335.1 | 0.861 | 7.48 | 308.2 |
| tt -40 C | 3.367 | 364.7 | 0.878 | 6.48 | 296.8 |
| tt 85 C | 3.274 | 313.6 | 0.844 | 8.37 | 316.9 |
| ss -40 C | 3.544 | 344.2 | 0.887 | 6.65 | 281.2 |
| ss 27 C | 3.506 | 317.8 | 0.866 | 7.69 | 293.4 |
| ss 85 C | 3.413 | 298.3 | 0.847 | 8.60 | 302.9 |
| ff -40 C | 3.316 | 382.5 | 0.890 | 6.28 | 312.7 |
| ff 27 C | 3.316 | 348.6 | 0.874 | 7.26 | 322.7 |
| ff 85 C | 3.234 | 325.2 | 0.857 | 8.13 | 330.3 |
| limit | 3.0 to 5.0 | >= 10 | 0.333 to 1.0 | <= 10 | <= 400 |

The worst corners are ff 85 C for gain (3.23 V/V, 7.8 % margin) and supply (330 uA), ss 85 C for bandwidth (298 MHz) and noise (8.60 nV/rtHz), and ff -40 C for cin_ratio (0.890).

| figure | value |
|---|---|
| area (bounding box) | 911 um2, against 2500 um2 |
| wiring capacitance | 88 fF |

Extraction adds about 12 fF at each input, which moves cin_ratio from 0.773 to 0.861 at tt. Mismatch was not simulated, because no row of this block has samples. The tail mirror runs about 12 % low at ss -40 C, because XM5 sits at 0.22 V of Vds against 0.42 V on XM6 (design review, finding B-2). Lengthening the tail and mirror to 2 um brought the tail from 264 uA to 275 uA on the schematic, but the tail rows then grew the block to 1950 um2 and broke the latch-up rule LU.b, so we kept 1 um.

## Layout

The layout is drawn from the design file by `make layout`. A KLayout script places the kit's SG13_dev nmos, pmos, ptap1 and ntap1 PCells at the design's sizes and records their terminals, and a gdstk script places and routes them.

- The pair is one row of 16 single-finger devices in the order ABBA ABBA ABBA ABBA, with a dummy at each end (gate, source and drain on vss), inside a closed ptap guard ring.
- The bleed devices form one row at the top (XM9, XM8, XM10, with XM10 mirrored) in a single n-well with an ntap tie under XM8. The loads sit below them under a common vdd bar, then the pair, the tail in four rows, the mirror and XM7 side by side, and a substrate tie.
- Gates are contacted on poly pads, since the PCell draws none. inp is taken out below the pair and inn above it. The drains and the tail node run on Metal2 buses, ordered outp, tail, outn so that each gate bus runs beside the other device's drain.
- Every port is labelled on metal in the top cell.

The extraction shows about 10.4 fF on outn and 10.3 fF on outp, and 4.2 fF on inp against 4.0 fF on inn. The inn exit crosses the outp and pbias trunks, and pbias runs beside outp (1.9 fF from outp to pbias against 0.7 fF from outn). These imbalances are small next to the 0.2 pF loads, but they are systematic and would show as offset in a mismatch run.
