# input_pair

input_pair is the input stage of the capacitive front end: an NMOS differential pair with diode-connected NMOS loads and an NMOS tail mirrored from a 10 uA reference (reference thesis, section 4.2.1). The sense nodes drive the gates directly, so the gate capacitance is matched to the sensor (reference thesis, section 3.1.3, equation 3-26) and the noise of the pair sets the noise floor of the readout. A PMOS current source (the bleed) feeds about half of each pair device's current, so that the loads run at a lower current and the stage reaches its gain with the inputs at 0.75 V. Each load sits in its own isolated p-well with its body on its source, so its Vgs carries no body effect and the outputs keep the pair out of triode down to a 1.08 V supply.

| port | direction | note |
|---|---|---|
| inp, inn | in | sense nodes, biased by the front end at 0.75 V |
| outp, outn | out | diode-load outputs, 0.65 to 0.75 V over the corners at 1.2 V |
| ibias | in | 10 uA into the diode-connected mirror device |
| vdd, vss | supply | 1.2 V, 0 V |

The gain is positive from (inp - inn) to (outp - outn). The input common mode must stay within about 15 mV of 0.75 V at the low supply (design review, row E-6). When the block is switched off, ibias should fall with vdd, because with ibias gone first the outputs can sit up to 0.47 V above a falling vdd, close to forward-biasing the isolated p-wells (design review, row E-8).

The bias chain has no loop, so its operating point is unique. In the review of the body-tied loads, supply and bias ramps in either order reached no second operating point. Without ibias the earlier design (loads with the body on vss, 16 um bleed) drew under 1.3 uA, with its outputs near 1.04 V (review of the input_pair changes, on the schematic).

## Sizes

design/input_pair.toml holds the sizes and cells/input_pair.spice is rendered from it. The pair and the tail have their bulk on vss, the loads on their own sources, and the PMOS devices share one n-well on vdd.

| device | role | type | W | L | fingers |
|---|---|---|---|---|---|
| XM1, XM2 | pair | nmos | 34 um | 0.2 um | 8 |
| XM3, XM4 | diode loads, drain and gate on vdd, body on source | nmos | 10 um | 2.0 um | 2 |
| XM5 | tail | nmos | 120 um | 1.0 um | 30 |
| XM6 | mirror diode | nmos | 4 um | 1.0 um | 1 |
| XM7 | bleed reference, 10 uA into pbias | nmos | 4 um | 1.0 um | 1 |
| XM8 | bleed mirror diode on pbias | pmos | 3 um | 2.0 um | 1 |
| XM9, XM10 | bleed current sources into outn, outp | pmos | 24 um | 2.0 um | 2 |

The tail mirrors 30 times the reference, so the pair carries 300 uA. The bleed mirror has a ratio of 8, so each load carries about 68 uA of its pair device's 146 uA at tt. The block draws about 310 uA at tt.

## Hand calculation

The operating point of the schematic comes from

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/op.sp --corners tt_27

| quantity at tt 27 C, 1.2 V | value |
|---|---|
| ID of one pair device, of one load, of one bleed device | 146 uA, 68 uA, 78 uA |
| gm1, gds1 | 2.360 mS, 0.170 mS |
| gm3, gds3 of one load | 0.463 mS, 0.014 mS |
| gds9 of one bleed device | 0.006 mS |
| Cgs + overlap, Cgb, Cgd + overlap of one pair device | 32.4 fF, 3.6 fF, 14.8 fF |
| output, tail node | 0.703 V, 0.302 V |

The loaded gain is gm1 / (gm3 + gds1 + gds3 + gds9) = 2.360 / 0.653 = 3.615, and the ac testbench gives 3.615 on the same schematic. The load's gmb does not appear, because its body moves with its source.

The capacitance that the sensor sees at one pin is Cgs + Cgb + (1 + Av) Cgd = 32.4 + 3.6 + 4.615 x 14.8 = 104.3 fF, and the ac testbench reads 0.745 of 140 fF, which is 104.3 fF. The Miller part is two thirds of it, so the thesis form Cgs + Cgd alone (47 fF) is far from what the pin sees.

### Width by capacitance matching

The pair is 34 um wide. The capacitance-matching tool puts the noise optimum for the reference sensor (Cs = 20 fF, Cp = 100 fF, 1 MHz) far wider, but that width breaks the capacitance_match row, so the row sets the width:

    python3 -m siegm.capmatch tests/cases/sensors/thesis.toml --wiring-ff 14.4
    python3 -m siegm.capmatch tests/cases/sensors/thesis.toml --wiring-ff 14.4 --corner ff_m40

The wiring estimate of 14.4 fF is what extraction adds to each pin: the signed-off cin_ratio at tt 27 C is 0.848 extracted against 0.745 on the schematic, 0.103 of 140 fF. At commit 406e8fd the tool gives:

| figure | tt 27 C | ff -40 C |
|---|---|---|
| W_opt, least sensor-referred noise | 105.0 um | 108.2 um |
| eta at the gate, (Cgs + Cgb + Cgd + wiring) / (2Cs + Cp) | 1.038 | 1.135 |
| eta at the pin at W_opt, with (1 + Av) Cgd | 2.415 | 2.662 |
| widest pair with the pin at 1.0 of 2Cs + Cp | 40.9 um | 38.5 um |

At W_opt the pin would carry more than twice 2Cs + Cp, against the row's 1.0. The widest pair the row allows at its worst corner is 38.5 um, and the signed-off 34 um reads 0.875 there after extraction, so we keep 34 um. On the schematic the noise-sweep proof reads 18.6 nV/rtHz per vsig at 34.8 um against 16.1 at the optimum, so holding the row costs about 1.2 dB of sensor-referred noise. The noise row, which holds the gates, does not move with this choice.

The earlier sweep in this note multiplied the noise of the gates-held testbench by the pin capacitance and put the optimum at 39.1 um (eta 0.86 at the pin). That counts the Miller part twice: with the gates fed through the sensor's capacitances, the output feeds back through Cgd and divides the signal and the pair's noise alike, so the pin's (1 + Av) Cgd drops out of the signal-to-noise ratio (sizing tool note, section Capacitance matching, and design review, rows K-1 to K-7).

### Loads, bleed and body tie

The loads are 2 um long. The flicker noise of a short load is referred to the input through (gm3/gm1)^2, and with loads at twice the pair length the noise row reached 9.95 to 11.8 nV/rtHz in the first attempts below.

The bleed takes about half of each pair device's current past the load, which then runs at half the current with nearly the same Vgs, so its gm falls and the gain rises. Its share is held near 55 %, because a larger bleed starves the load on the low side of a carrier swing.

Each load's source is its output, about 0.5 to 0.75 V above the substrate. With the body on vss that raised its Vgs by 55 to 75 mV through the body effect, and the output, which hangs from vdd through that Vgs, sat lower by the same amount. Each load now sits in its own p-well over nBuLay, inside an NWell ring on vdd, with its body on its source. The bleed devices see the load's Vgs as their Vsd, which the body tie lowers, so they are 24 um wide (3 um for the mirror diode) for a lower Vsdsat at the same current.

The p-well of each load meets nBuLay and its ring at vdd. That junction is about 41 fF at 0.4 V of reverse bias by the kit's isolbox model (inner well 38.98 um2, 25.03 um), and Magic's extraction rules carry no device for it. The ac and noise testbenches therefore add 41 fF from each output to vdd, tests/test_layout.py holds that value within 5 % of the drawn well, and the pending list keeps the item as a tool row.

In its own runs the review of the body-tied loads found the leakage of the wells at about 0.02 pA at 85 C, and Magic's extraction kept the body tie for taps 0.3 to 4 um from the load.

### Headroom

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/op.sp \
        --corners tt_27,ss_m40,ss_85,ff_m40,ff_85 --vdd 1.08,1.2

| corner | supply | output | tail node | pair Vds / Vdsat | tail Vds / Vdsat | bleed Vsd / Vsdsat |
|---|---|---|---|---|---|---|
| tt 27 C | 1.2 V | 0.703 V | 0.302 V | 0.401 / 0.136 V | 0.302 / 0.154 V | 0.497 / 0.336 V |
| ss -40 C | 1.2 V | 0.687 V | 0.226 V | 0.461 / 0.108 V | 0.226 / 0.125 V | 0.513 / 0.285 V |
| ss 85 C | 1.2 V | 0.651 V | 0.283 V | 0.368 / 0.151 V | 0.283 / 0.181 V | 0.549 / 0.370 V |
| ff -40 C | 1.2 V | 0.753 V | 0.316 V | 0.437 / 0.116 V | 0.316 / 0.125 V | 0.447 / 0.294 V |
| ff 85 C | 1.2 V | 0.717 V | 0.375 V | 0.342 / 0.159 V | 0.375 / 0.181 V | 0.483 / 0.373 V |
| ss 85 C | 1.08 V | 0.523 V | 0.274 V | 0.249 / 0.155 V | 0.274 / 0.181 V | 0.557 / 0.362 V |
| ff 85 C | 1.08 V | 0.591 V | 0.365 V | 0.225 / 0.163 V | 0.365 / 0.181 V | 0.489 / 0.366 V |

The pair is closest to triode at ff 85 C and 1.08 V, where its threshold falls, the tail node rises and the output falls with the supply. The tail is tightest at ss -40 C, where the earlier design review put the lowest input common mode at about 0.63 V for the earlier sizes. The bleed is tightest at ff 85 C and 1.32 V (see below). Over all nine corners and three supplies at rest, the review of the body-tied loads found at least 62.7 mV of margin on the pair, 93.2 mV on the tail and 108.4 mV on XM7 in its own runs.

The differential input of this stage must stay within +-20 mV (the sense signal and any carrier imbalance at the sense nodes). The loads carry only about half the pair current, so a larger input starves the load on the low side, and a wider range would need a new row and another load (design review, B-1). With a 3 sigma input offset of up to 9 mV the stage then sees up to +-30 mV, which the carrier deck sweeps:

    python3 -m siegm.study design/input_pair.toml --deck benches/input_pair/carrier.sp \
        --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85 --vdd 1.08,1.2,1.32

Over the nine corners and three supplies at +-30 mV the least load current is 23.9 uA (ss -40 C, 1.32 V), the least pair margin above Vdsat is 11.7 mV (ff 85 C, 1.08 V), the least bleed margin is 36.6 mV (ff 85 C, 1.32 V), and the incremental gain at the ends of the sweep lies between 3.24 and 4.61 V/V. tests/test_input_pair_margins.py holds ss -40 C and ff 85 C at the three supplies with a margin of 20 mV for the pair and the bleed. The pair's 11.7 mV at ff 85 C and 1.08 V misses that margin and stays there as a listed miss. The gain at that point is still 3.24 V/V.

## Offset

The offset testbench (benches/input_pair/offset.sp) servoes the differential output to zero through the differential input, and prints that input as the offset. Its sign is that of the input, so a positive figure means that inp must sit above inn to balance the outputs. Two own rows hold it: mean -+ 3 sigma of 40 fixed-seed mismatch samples within +-9 mV, the allowance behind the +-20 mV input range, and the offset without mismatch within +-0.5 mV, which shows a one-sided error of the design.

As a hand check, a bleed source 2 um wider on outp pushes 2/24 of its 78 uA more into that side, which the pair must steer back, so the offset is -6.5 uA / gm1 = -2.77 mV at tt 27 C, and the bench reads -2.69 mV. tests/test_input_pair_benches.py holds the bench to the hand figure within 10 %. At the earlier sizes the same case (18 um against 16 um) gave -3.77 mV from the same formula and -3.65 mV from the bench.

| 40 samples at tt 27 C | sigma, extracted | sigma, schematic | mean -+ 3 sigma, extracted |
|---|---|---|---|
| commit 0242ac2 (pair 38 um by 0.18 um, old row) | 2.16 mV | 2.54 mV | not judged |
| commit 7a4bf8f (pair 34 um by 0.2 um, redrawn row) | 2.06 mV | 2.23 mV | -5.84 / +6.49 mV |

    signoff sim signoff/input_pair.toml offset --corner tt_27 --samples 40
    signoff sim signoff/input_pair.toml offset --corner tt_27 --schematic --samples 40

The pair dominates. By the kit's coefficients its threshold gives 2.1 mV of sigma (3.9 mV um over the root of 34 um x 0.2 um, times the root of 2 for the difference). The kit also draws a length mismatch of 2 nm per instance whatever its area, which moves the input-referred offset by about 1 mV per 2 nm at 0.2 um and by 2 mV at 0.13 um. The schematic draws it once for each 8-finger device, while the extracted netlist has one device per finger and averages it, so the extracted sigma is lower. The second design review found a sigma of 2.59 mV over 200 seeds on the schematic, against 2.23 mV over seeds 1 to 40.

## Gain

Diode loads alone do not reach the gain row (3.0 to 5.0 V/V) with the inputs at 0.75 V. The pair's source sits at 0.75 V minus Vgs1, about 0.30 V, and the output must stay some 0.15 V above it for the pair to remain saturated. A diode load needs a large Vgs to run at a low gm/ID, and the output then falls onto the pair, whose gds1 rises steeply.

### Diode loads alone

We recorded three attempts with diode loads alone, each a sweep through the block's own testbenches at tt 27 C, ss -40 C, ss 85 C, ff -40 C and ff 85 C. The figures are the worst over those corners.

1. NMOS loads at twice the pair length: pair L 0.13 to 0.35 um, pair W 20 to 60 um, load W 2 to 10 um, tail 150 or 300 uA.

        python3 -m siegm.study design/input_pair.toml --corners tt_27,ss_m40,ss_85,ff_m40,ff_85 --jobs 4 --load-twice \
            --set pair.l_um=0.13,0.18,0.26,0.35 --set pair.w_um=20.0,30.0,46.0,60.0 \
            --set load.w_um=2.0,3.0,4.5,7.0,10.0 --set tail.w_um=60.0,120.0

   Best worst-corner gain 2.20 V/V, with cin_ratio 1.04 and 10.9 nV/rtHz. With the noise, capacitance and supply rows met, 1.96 V/V.
2. PMOS diode loads in their own well, over the same pair sizes with load W 4 to 32 um (the same command with `--load-device sg13_lv_pmos` and `--set load.w_um=4.0,7.0,12.0,20.0,32.0`). Best 2.42 V/V, with 14.5 nV/rtHz and cin_ratio 1.03. With the other rows met, 1.82 V/V.
3. Long NMOS loads (1 and 2 um) with pair L 0.18 to 0.5 um and pair W 20 to 60 um.

        python3 -m siegm.study design/input_pair.toml --corners tt_27,ss_m40,ss_85,ff_m40,ff_85 --jobs 4 \
            --set pair.l_um=0.18,0.26,0.35,0.5 --set load.l_um=1.0,2.0 --set pair.w_um=20.0,30.0,46.0,60.0 \
            --set load.w_um=6.0,9.0,12.8,18.0,26.0

   Best 2.39 V/V, with cin_ratio 1.09. With the other rows met, 2.26 V/V on the schematic (pair 46 um, load 12.8 um by 2 um), and 2.28 V/V after extraction.

These sweeps ran at commit 967b018, before the bleed existed, and the commands repeat them from a checkout of that commit. Some points (5 of attempt 1, 21 of attempt 2, 5 of attempt 3) gave no bandwidth figure at 85 C, because their loads are too narrow for the tail current and the outputs fall onto the tail node. They are listed in the error column of the sweep output and were not counted.

A review of the long loads showed that a PMOS current source in parallel with each load meets the row (design review, A-1). We took it with a 16 um bleed, a 10 um load and a 38 um pair, 0.18 um long, which gave 3.22 V/V or more over the nine corners at 1.2 V.

### Gain over the supply

At commit 0242ac2 that design gave 2.85 V/V at ff 85 C and 1.08 V, and 2.96 V/V at tt 85 C (see the crossings note). We recorded three attempts to hold the row from 1.08 V to 1.32 V. Each sweep ran at the nine corners and three supplies, and `--samples 40` adds the offset (mean -+ 3 sigma over seeds 1 to 40 at tt 27 C). The commands repeat them from commit 7a4bf8f, whose design file has the body-tied loads, so they set the earlier loads and bleed mirror back. The figures are on the schematic and were made on the working tree that became commit 7a4bf8f, before its testbenches gained the 41 fF well junction, which changes neither the gain nor the offset.

1. More bleed, other loads and a shorter pair, with the carrier deck:

        python3 -m siegm.study design/input_pair.toml --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85 \
            --vdd 1.08,1.2,1.32 --jobs 6 --also benches/input_pair/carrier.sp --set load.body=vss --set bleed_mirror.w_um=2.0 \
            --set bleed.w_um=17.0,18.0,19.0,20.0 --set load.w_um=9.0,10.0,11.0 --set pair.l_um=0.13,0.15 --set pair.w_um=34.0,38.0,42.0

   A 0.13 um pair has a higher threshold, which lowers the tail node and gives the pair more Vds. With a 38 um pair, an 18 um bleed and 10 um loads the gain was 3.16 to 4.05 V/V over the 27 points, with at least 15 uA left in the load under the carrier. After extraction it met every row but the offset, which read -9.26 / +9.10 mV against +-9 mV (-11.14 / +8.60 mV on the schematic).
2. The same with the offset, at lengths the offset allows:

        python3 -m siegm.study design/input_pair.toml --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85 \
            --vdd 1.08,1.2,1.32 --jobs 7 --samples 40 --also benches/input_pair/carrier.sp --set load.body=vss --set bleed_mirror.w_um=2.0 \
            --set pair.l_um=0.16,0.17,0.18 --set pair.w_um=36.0,38.0,40.0 --set bleed.w_um=18.0,19.0,20.0 --set load.w_um=9.0,10.0

   The offset needs 0.18 um (-8.5 / +6.6 mV, against -9.2 mV at 0.17 um). At 0.18 um an 18 um bleed gives 3.046 V/V at ff 85 C and 1.08 V, 1.5 % above the row, and a 19 or 20 um bleed meets the gain with 3.13 to 3.28 V/V but leaves the load 9.6 to 14 uA under the carrier at ss -40 C and 1.32 V, where the incremental gain at the end of the sweep rises to 5.1 to 6.0 V/V. No point met the gain, the offset and the carrier together with margin.
3. The load's body on its source, in an isolated p-well, with a 24 um bleed and a 3 um mirror diode:

        python3 -m siegm.study design/input_pair.toml --corners tt_27,tt_m40,tt_85,ss_m40,ss_27,ss_85,ff_m40,ff_27,ff_85 \
            --vdd 1.08,1.2,1.32 --jobs 6 --samples 40 --also benches/input_pair/carrier.sp \
            --set load.body=vss,source --set pair.l_um=0.18,0.2 --set pair.w_um=34.0,38.0

   This command ran at commit 7a4bf8f with the well junction in the testbenches.

   | body | pair | gain (V/V) | noise max | cin_ratio max | load under carrier | pair margin under carrier | offset |
   |---|---|---|---|---|---|---|---|
   | vss | 34 um by 0.2 um | 2.862 to 3.732 | 9.08 | 0.769 | 23.2 uA | -36.4 mV | -7.58 / +5.92 mV |
   | source | 34 um by 0.2 um | 3.271 to 4.004 | 9.03 | 0.782 | 23.9 uA | 11.7 mV | -7.53 / +5.88 mV |
   | source | 38 um by 0.18 um | 3.343 to 4.128 | 8.64 | 0.844 | 22.8 uA | 15.1 mV | -8.48 / +6.59 mV |

   The body tie lowers the load's Vgs by 55 to 75 mV and meets the gain with every other row and the carrier. We took the 34 um by 0.2 um pair for the margin of the offset and of the capacitance after extraction.

The body-tied loads changed the architecture of the block, and a review of the changed plan (design review, E-1 to E-8) confirmed these figures before the layout was drawn.

## Sign-off

`signoff run signoff/input_pair.toml` extracts the layout with wire resistance (parasitics = "rc") and runs the four testbenches at the nine corners, with the gain also at 1.08 V and 1.32 V and 40 mismatch samples for the offset. The run at commit 7a4bf8f ended in SIGNOFF PASS, with drc, lvs, pex and the planted fault passed and every row met. The figures below are those of that run (build/signoff/input_pair/spec/values.csv).

| corner | gain (V/V) | gain at 1.08 / 1.32 V | bandwidth (MHz) | cin_ratio inp / inn | balance | noise (nV/rtHz) | supply (uA) | offset, no mismatch (uV) |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 3.631 | 3.449 / 3.818 | 261.1 | 0.848 / 0.847 | 0.0013 | 7.75 | 309.7 | 2.5 |
| tt -40 C | 3.639 | 3.458 / 3.834 | 287.4 | 0.864 / 0.863 | 0.0013 | 6.68 | 298.5 | 3.3 |
| tt 85 C | 3.565 | 3.331 / 3.751 | 241.4 | 0.833 / 0.832 | 0.0013 | 8.70 | 318.2 | 1.7 |
| ss -40 C | 3.815 | 3.609 / 4.037 | 271.2 | 0.871 / 0.870 | 0.0013 | 6.87 | 282.9 | 2.9 |
| ss 27 C | 3.779 | 3.582 / 3.984 | 247.9 | 0.851 / 0.850 | 0.0013 | 7.97 | 295.0 | 2.3 |
| ss 85 C | 3.695 | 3.466 / 3.894 | 230.1 | 0.835 / 0.833 | 0.0013 | 8.95 | 304.4 | 1.6 |
| ff -40 C | 3.579 | 3.411 / 3.756 | 302.1 | 0.875 / 0.874 | 0.0013 | 6.47 | 314.3 | 3.7 |
| ff 27 C | 3.586 | 3.409 / 3.758 | 271.9 | 0.860 / 0.859 | 0.0013 | 7.51 | 324.2 | 2.7 |
| ff 85 C | 3.524 | 3.275 / 3.700 | 250.0 | 0.846 / 0.844 | 0.0013 | 8.44 | 331.6 | 1.9 |
| limit | 3.0 to 5.0 | 3.0 to 5.0 | >= 10 | 0.333 to 1.0 | +-0.02 | <= 10 | <= 400 | +-500 |

The offset over 40 samples at tt 27 C is -5.84 / +6.49 mV (mean -+ 3 sigma), against +-9 mV. Over 200 mismatch seeds the review of the body-tied loads found the gain at most 4.248 V/V. The worst corners are ff 85 C and 1.08 V for gain (3.275 V/V, 9 % margin), ff 85 C for supply (332 uA), ss 85 C for bandwidth (230 MHz) and noise (8.95 nV/rtHz), and ff -40 C for cin_ratio (0.875).

| figure | value |
|---|---|
| area (bounding box) | 1159 um2, against 2500 um2 |

Extraction adds about 14 fF at each input, which moves cin_ratio from 0.745 to 0.848 at tt. The tail mirror runs about 12 % low at ss -40 C, because XM5 sits at 0.23 V of Vds against 0.42 V on XM6 (design review, row B-2).

The balance row holds the nominal split between the pins. Under mismatch the pins follow each side's gain, and the offset splits them by about 0.006 of 140 fF per mV: seeds 1 to 40 give -0.036 / +0.028 at tt 27 C and -0.053 / +0.042 at tt -40 C. tests/test_input_pair_benches.py keeps this as a listed miss against +-0.02.

## Layout

The layout is drawn from the design file by `make layout`. A KLayout script places the kit's SG13_dev nmos, pmos, ptap1 and ntap1 PCells at the design's sizes and records their terminals, and a gdstk script places and routes them, with the wells and nBuLay of the loads drawn by gdstk.

- The pair is one diffusion of 18 gates: a dummy gate at each end, then 8 pairs of fingers, each pair around one shared drain, in the order A B B A B A A B (A for XM1). The order is exactly common-centroid, each device owns one end of the row, and every drain stripe is interior, so the two drains are equal (6.46 um2 and 37.04 um each in the extraction, against 8.65 and 7.22 um2 on the earlier row). The dummies have gate and both sides on tail, which signoff's LVS drops. A closed ptap guard ring surrounds the row.
- All pair gates are contacted on one row of poly pads below the row. XM1's gates join on a Metal2 bus to inp and XM2's to inn, and both buses leave the left edge side by side with a vss line on each outer side, so each input runs beside only vss and the other input.
- The loads sit above the pair, each in its own hole of one NWell ring on vdd over one nBuLay, with a 0.62 um NWell wall between the holes. A P+ tap under each load joins its sources, which are its body. The ring's upper side is the vdd bar of the bleed devices.
- The bleed devices form one row at the top (XM9, XM8, XM10, with XM10 mirrored) in a single n-well with an ntap tie under XM8. The tail lies in four rows below the pair, then the mirror and XM7 side by side, and a substrate tie.
- The drains and the tail node run on Metal2 buses. Every port is labelled on metal in the top cell.

The extraction shows 0.35 fF from each input to the output of its own device and 0.04 fF to the other output, and the nominal split between the pins is 0.0013 of 140 fF. pbias still runs beside outp (2.5 fF from outp to pbias against 1.0 fF from outn). The offset without mismatch stays under 4 uV at every corner. The own layout check (a closed guard ring and a dummy at each end) does not cover this block yet. It is on the pending list.
