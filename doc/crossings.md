# Crossings

The sign-off corners hold the supply at 1.2 V. Outside CI we run the shortest bench of each block once at the two process extremes with the supply at 1.08 V and 1.32 V, on the extracted netlist and on the schematic. A miss becomes a row of the specification or a listed item.

## input_pair

We run the ac bench, which gives the gain, the bandwidth and the input capacitance at each pin, at ss -40 C and ff 85 C:

    signoff sim signoff/input_pair.toml ac --corner ss_m40 --at vdd=1.08,1.32
    signoff sim signoff/input_pair.toml ac --corner ss_m40 --schematic --at vdd=1.08,1.32
    signoff sim signoff/input_pair.toml ac --corner ff_85 --at vdd=1.08,1.32
    signoff sim signoff/input_pair.toml ac --corner ff_85 --schematic --at vdd=1.08,1.32

The same commands with `noise` and `supply` in place of `ac` give the other two benches.

The passive crossing (slow transistors with best-case capacitors, fast with worst-case) does not apply to input_pair. The block has no kit resistor or capacitor, so the res and cap libraries of a corner change none of its figures. The 0.2 pF loads of the testbench are ideal, and the p-well junction that the ac and noise benches add is a fixed 41 fF (see the input_pair design note).

### At commit 0242ac2 (diode loads with the body on vss)

| corner, supply | netlist | gain (V/V) | f3db (MHz) | cin_ratio |
|---|---|---|---|---|
| ss -40 C, 1.08 V | extracted | 3.356 | 363.5 | 0.874 |
| ss -40 C, 1.32 V | extracted | 3.751 | 326.3 | 0.903 |
| ss -40 C, 1.08 V | schematic | 3.328 | 380.6 | 0.786 |
| ss -40 C, 1.32 V | schematic | 3.714 | 342.2 | 0.801 |
| ff 85 C, 1.08 V | extracted | **2.849** | 364.5 | 0.830 |
| ff 85 C, 1.32 V | extracted | 3.419 | 307.3 | 0.867 |
| ff 85 C, 1.08 V | schematic | **2.848** | 378.6 | 0.763 |
| ff 85 C, 1.32 V | schematic | 3.404 | 320.2 | 0.779 |

The gain missed its row (3.0 to 5.0 V/V) at ff 85 C and 1.08 V. Run at all nine corners on the extracted netlist (`--corner` each of them, `--at vdd=1.08,1.2,1.32`), tt 85 C missed as well, at 2.956 V/V. At that commit the bench read the capacitance of inp alone. The outputs hang from vdd through the loads' Vgs, so the pair's drain falls with the supply while its source is held by the 0.75 V inputs, and at ff 85 C and 1.08 V the pair sat at 0.166 V of Vds against a Vdsat of 0.162 V. The own row gain_supply now holds the gain at 1.08 V and 1.32 V at every corner.

### At commit 7a4bf8f (loads in isolated p-wells with the body on the source)

| corner, supply | netlist | gain (V/V) | f3db (MHz) | cin_ratio inp / inn | noise (nV/rtHz) | supply (uA) |
|---|---|---|---|---|---|---|
| ss -40 C, 1.08 V | extracted | 3.609 | 286.6 | 0.859 / 0.858 | 6.96 | 281.1 |
| ss -40 C, 1.32 V | extracted | 4.037 | 257.1 | 0.886 / 0.884 | 6.75 | 284.5 |
| ss -40 C, 1.08 V | schematic | 3.585 | 299.3 | 0.757 / 0.757 | 6.94 | 283.7 |
| ss -40 C, 1.32 V | schematic | 4.004 | 268.9 | 0.769 / 0.769 | 6.73 | 287.1 |
| ff 85 C, 1.08 V | extracted | 3.275 | 269.5 | 0.836 / 0.835 | 8.54 | 329.7 |
| ff 85 C, 1.32 V | extracted | 3.701 | 237.0 | 0.852 / 0.851 | 8.30 | 333.3 |
| ff 85 C, 1.08 V | schematic | 3.271 | 280.0 | 0.749 / 0.749 | 8.52 | 332.5 |
| ff 85 C, 1.32 V | schematic | 3.690 | 246.5 | 0.749 / 0.749 | 8.27 | 336.1 |

Every figure meets its row. The least gain over the supply range is 3.275 V/V at ff 85 C and 1.08 V, and the greatest 4.037 V/V at ss -40 C and 1.32 V. The sign-off run judges the gain at both supplies at all nine corners through the row gain_supply.

Not run: the input common mode was held at 0.75 V in every crossing. The second review of the body-tied loads found the pair's margin under a 30 mV input at ff 85 C and 1.08 V falling from 12 mV at 0.75 V to -6 mV at 0.77 V (design review, row E-6).
