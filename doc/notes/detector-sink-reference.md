# Detector buffer sinks on the wrong rail

## Failure

With the buffer sinks mirrored from `vbn`, the thresholds bench gave -2.2 dB (high) and -3.0 dB (low) at ff_hot. The detector output sat at 0.28 V with no input, and each squarer device carried 47 uA instead of about 12 uA.

## Cause

Each buffer side feeds a sink and a poly load, and only the difference flows through the load into the threshold-tracking diode. That difference sets the squarer gate bias. The bias block gives 2.3 uA/um on `vbp` at tt and 3.3 uA/um at ff_hot, while `vbn` stays near 5 uA/um, so the tail grew by 44 % against fixed sinks. The load current doubled and the squarers went into triode.

## Fix

The sinks now copy a local PMOS branch of `vbp` (5 um, into a 2 um diode, sinks of 6 um), so the tail and the sinks move together. The thresholds at ff_hot became -0.22 dB and -0.34 dB. The share left for the loads still drifts from 23 % of a buffer side at tt to 8 % at ss_cold, because the PMOS tail and the NMOS sinks see different drain voltages.
