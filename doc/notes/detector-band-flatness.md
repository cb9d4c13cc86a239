# Detector thresholds over the band

## Failure

With the swapped paths of the third attempt, the nominal thresholds at 862 MHz sat above those at 600 MHz by 0.75 dB at tt, 0.88 dB at ss_hot and 1.13 dB at ss_cold, against at most 1.0 dB (`signoff sim signoff/rfvga.toml thresholds --corner C --samples 0`, with `--at f_rf=862meg`, 2026-12-23). The project note "Detector paths that swap roles" gives 1.4 to 2.0 dB, read with the pin level of an AC run at 600 MHz whatever the tone frequency, which put the 862 MHz thresholds about 0.6 dB too high.

## Cause

Each buffer load (1.5 kohm of poly at tt) drives two squarer gates through the role switches, with the channel of each conducting switch and the junctions of each open tap switch against its decoupled tap, about 85 fF in all. The pole sits at 1.1 GHz at ss_cold, 1.3 GHz at tt and 1.4 to 1.5 GHz at the hot corners, so the gain from the pins to a squarer gate fell by 0.7 dB from 600 to 862 MHz at tt and by 1.05 dB at ss_cold. These AC figures, and the others in this note, come from scratch copies of the thresholds circuit at the operating point, where path B reads the tone, run with `SPICE_USERINIT_DIR` on the `spice` folder of a sign-off run (2026-12-23).

## Fix

A MIM capacitor of 7 x 7 um (102 fF at tt) across the 1.03 kohm degeneration puts a zero at 1.2 GHz (ss_cold) to 2.0 GHz (ss_hot), just above the pole. The zero and the pole are each a poly resistance times a capacitance, so their ratio holds over the resistor corner and temperature and moves only with the MIM against the gate and junction capacitance. The capacitor is sized under a full cancellation, because 8 x 8 um already peaks by 0.2 dB at ss_cold, where the MIM is high. The loads, tails and pair are unchanged, because a lower load at a higher current keeps gm Rs only with a wider pair, whose gate capacitance lowers the coupling ratio.

The table below gives the nominal thresholds (high / low, dB) before and after the fix, from the same commands on 2026-12-23 with the taps unchanged.

| Corner | Before, 470 MHz | Before, 600 MHz | Before, 862 MHz | After, 470 MHz | After, 600 MHz | After, 862 MHz |
|---|---|---|---|---|---|---|
| tt | +0.31 / -0.06 | +0.44 / +0.06 | +1.19 / +0.81 | -0.19 / -0.44 | -0.19 / -0.44 | +0.19 / -0.19 |
| ss_cold | -0.81 / -0.94 | -0.44 / -0.56 | +0.69 / +0.56 | -1.44 / -1.56 | -1.31 / -1.44 | -0.94 / -1.06 |
| ff_hot | +1.19 / +0.69 | +1.19 / +0.69 | +1.94 / +1.44 | +0.94 / +0.44 | +0.94 / +0.44 | +1.31 / +0.81 |
| ss_hot | +0.56 / +0.44 | +0.69 / +0.56 | +1.56 / +1.31 | +0.31 / +0.19 | +0.31 / +0.19 | +0.81 / +0.69 |

The 862 MHz thresholds now sit 0.25 to 0.50 dB over the 600 MHz ones at every corner, and the 470 MHz ones within 0.13 dB. `gain_band` gives 8.66, 8.97, 7.62 and 7.66 dB at tt, ss_cold, ff_hot and ss_hot (8.65, 8.95, 7.60 and 7.64 dB before), and `supply` gives 5.03 mA at tt as before.

## Spread over corners

The flat path shows the spread of the buffer's own gain and of the coupling ratio, which the roll-off had partly hidden at 600 MHz because it is deepest at ss_cold. The buffer gain from the pair gates is 1.48 to 1.59 over the four corners (1.58 at -40 C against 1.49 at 85 C at tt), because gm Rs is only about 2.5 and the tail current follows `vref` over a poly resistor rather than the constant-gm bias. The coupling ratio is 0.65 to 0.67, because the buffer's input capacitance does not follow the MIM corner. The gain from the pins to a squarer gate at 600 MHz is therefore 0.89 to 0.99 over the corners, against 0.85 to 0.89 before. Over the whole band and the four corners the nominal thresholds span the same range as before (2.75 dB high, 2.38 dB low), but at 600 MHz alone the spread grows from 1.63 to 2.25 dB (high) and from 1.25 to 1.88 dB (low). A buffer gain that depends less on gm, and a coupling ratio less loaded by the pair, are the parts to move for that spread.

With the tap current taken from `vref` by a chain of its own (note "Detector: tap current"), the taps no longer follow the `vtail` current, whose move over the corners had offset part of this spread. The merged detector of the fourth attempt (project note "Detector paths that swap roles", section 8) spans 0.63 dB (high) and 0.88 dB (low) over the four corners at 600 MHz before its taps were centred.

