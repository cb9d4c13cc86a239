# Detector replica pairs larger than the main pair

## Failure

Replica buffers with 16/0.6 um PMOS pairs, meant to cut their offset, gave an output 0.13 V above ground while the main path (4/0.15 um) was at 0.73 V. With the centre tap lowered from 0.58 V to 0.36 V the replicas worked, but their output with no input sat 61 mV below that of the main path.

## Cause

The 0.6 um PMOS has a threshold about 0.2 V higher than the 0.15 um device at this current. At a 0.58 V common mode the tail ran out of drain voltage. At 0.36 V the tail worked, but its drain voltage still differed from the main path by 0.2 V, so channel-length modulation changed the tail current by about 1 %. The load carries only a quarter of each buffer side, so this moved the squarer gates by 8 mV, and the squarer turned that into 61 mV at the output.

## Fix

All three paths use the same 4/0.15 um pair, and the centre tap stays at 0.36 V for tail headroom at 1.62 V. The replica offset is then that of a small pair, which is the main term of the mismatch error (see the mismatch note).
