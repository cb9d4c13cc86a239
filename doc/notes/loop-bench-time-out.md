# Loop benches out of time on the extracted core

## Failure

In the CI run at 670dbe5 (clean clone, 2026-12-22) `agc_step` did not finish within its 40 minutes at any corner, and `agc_rssi` and `agc_two_carrier` did not finish within their 20 minutes at tt, so `agc_settle_tt`, `agc_settle`, `agc_hunting`, `agc_rssi_cycle` and `agc_two_carrier` gave no value. The whole run took 5592 s.

## Cause

Since the core carries its layout key, every macro bench simulates the extracted core. Its netlist holds 1,003 active unit devices and 72 dummies against a few tens of multiplied devices in the schematic, and the auto-zeroed detector adds switching edges every clock. A scratch copy of the tt run with the second transient cut to 0.6 us took 617 s, so the 6.7 us of `agc_step` needs about 86 minutes at reltol 1e-4.

## Fix

The three loop decks set ngspice's default reltol of 1e-3 in their control sections, which took the scratch run to 483 s; the code-31 gain the deck measures moved by 0.0001 dB. A maximum step of 100 ps instead of 50 ps saved 13 % more in a second scratch run but was not adopted, to keep 33 points a period of the 600 MHz tone. The time-outs stand at about 1.5 times the expected run: 100 minutes for `agc_step` and 50 for the other two. The gain, noise, distortion, threshold and bias benches keep the project's 1e-4.

## Second failure

The fix was too small. In the CI run at eec774a (clean clone, 2026-12-22) the loop runs ran side by side with each other and, for the first hour, with a `make agc_step` on a second fresh clone. `agc_two_carrier` finished in 43 minutes and met its row (0 code changes), but `agc_rssi` did not finish in 50 minutes, `agc_step` did not finish in 100 minutes at any corner (97 minutes of processor time), and the `make agc_step` clone did not finish in 100 minutes either (92 minutes of processor time). The run took 10128 s. A loop run there needs about 16 minutes a microsecond against the 10 of the scratch runs, which had three runs on the machine and stopped 0.1 us after the step, before the loop starts to move.

## Second fix

The time-outs now stand at about 1.5 times 16 minutes a microsecond: 160 minutes for `agc_step`, 80 for `agc_rssi` and 70 for `agc_two_carrier`. They have not yet been run to the end. Two scratch copies of the tt run to 1.0 us (0.5 us past the step) took 1198 s with a 50 ps maximum step and 1035 s with 100 ps, with the same code-31 gain; the longer step is kept in reserve.

## Third failure

The CI run of 3e8ab4b did not finish within CI's 7200 s: with the 160-minute time-out one `agc_step` run alone is longer than CI's limit. Magic's extraction as sign-off writes it holds every unit finger as a device, 1,075 in all, where the architecture's budget for `agc_step` is 200 MOSFETs for the whole macro. A scratch copy of the tt loop run to 0.6 us took 68 s with the schematic core and over 6 minutes with the finger-by-finger netlist.

## Third fix

The macro benches simulate the project's own extraction of the drawn core (`make layout`: layout/vga_core_extract.tcl, then scripts/core_netlist.py). Magic flattens the core, extracts capacitance only with every coupling kept, and merges the fingers that share all four nets into one device with `m` units, 128 devices in all. Each merged device also gets `mult` equal to `m`, because the kit's models take mismatch as 1/sqrt(l w mult): with `m` alone, all fingers of a device would get one draw. Sign-off matches this netlist to the schematic (LVS, 125 devices and 25 ports) before any bench uses it. The same scratch run took 79 s with it, and its code-31 gain was 10.3928 dB against 10.3917 dB finger by finger. Alone on the machine at tt (signoff sim, 2026-12-22), `agc_step` took 14.4 minutes and settled in 32 cycles with no code change after, `agc_rssi` took 6.5 minutes with no code change, and `gain_sweep` and `two_tone` gave the same steps (1.31 and 1.86 dB) and IIP3 (+32.2 dBm) as the CI run at eec774a. The time-outs are back to 45 minutes for `agc_step` and 30 for the other two.

In the CI run at 67647ec (clean clone, empty HOME, 2026-12-22) the whole of `.ci/run` took 1402 s. `agc_step` settled in 32 cycles at tt and ff_hot and 29 at ss_cold and ss_hot with no code change after, and `agc_rssi` and `agc_two_carrier` gave no code change; all loop runs finished within their time-outs.
