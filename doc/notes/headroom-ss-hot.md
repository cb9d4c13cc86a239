# Gain collapse hot at low supply

## Failure

At ss, 1.62 V and 85 C with the low-resistance passives the first cut gave 0.78 dB of maximum-code gain against 9.4 dB at tt (`gain_band`, schematic). The three planned corners never reach that combination, so it first showed in a probe outside them, and the ss_hot corner was added for it.

## Cause

Two things moved together. The constant-gm bias set the Gm tail current near 1/(mu R^2), so the drop across the 360 ohm loads moved as 1/(mu R), and the Gm cell carried 2.07 mA a side instead of 1.5 mA. The output fell to 0.97 V. The `vcas` replica also held the summing nodes at 0.47 V at every corner, while the pair's sources rose to 0.32 V with `vbg`. The pair kept 81 mV from drain to source against a saturation voltage of 0.16 V, and its output conductance (18 mS) exceeded its gm (15 mS). The replica itself had left saturation, because its PMOS source sat 0.18 V below the 1.62 V supply.

## Fix

The gain path now takes its currents from `vref` instead of the beta multiplier. An amplifier forces 0.4 V, a poly ratio of `vref`, across an 8 kohm res_high_po, and its pass device's mirror feeds the Gm tail reference `vtail`, the `vbg` replica and the `vcas` sink. The load drop is then a ratio of poly resistors times `vref` (0.48 to 0.50 V at all four corners). The loop has its own stability row (`tail_loop_pm`, 83 degrees at every corner).

`vcas` now sits 80 mV below `vdd`, the drop of 100 uA in a 0.8 kohm poly resistor, with 5.4 pF of MIM on the rail. The summing nodes then sit a main-device Vgs below the supply. The main devices keep `Vgs + 80 mV` less the load drop across them, which holds above their saturation voltage while the drop stays under their threshold voltage. The pair keeps the rest of the supply. `vbg` was raised by 50 mV (18.5 kohm under the replica) to give the tail more room.

The table gives the margins above the saturation voltage at code 31 from `signoff sim --schematic` operating points, with the maximum-code gain from `gain_band`.

| Corner | Pair (mV) | Tail (mV) | Main (mV) | Load drop (V) | gain_min_db |
|---|---|---|---|---|---|
| tt | 310 | 143 | 385 | 0.496 | 9.90 |
| ss_cold | 142 | 160 | 424 | 0.495 | 10.44 |
| ff_hot | 444 | 125 | 356 | 0.495 | 8.64 |
| ss_hot | 101 | 79 | 337 | 0.493 | 8.86 |

The beta multiplier still feeds the detector, the comparators and the amplifier's own tail, so the start-up path covers both loops (`startup` at 0.12 to 0.54 us for the 1 us ramp). The supply current at tt fell from 3.83 to 3.57 mA.
