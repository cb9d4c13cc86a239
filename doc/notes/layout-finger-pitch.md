# Drawn core: finger pitch of the 0.15 um devices

## Failure

The first drawing of the Gm cell gave 120 Metal1 spacing errors (met1.2) along the gate rings of M1 to M4 and Men, and the vias on their drain and source columns drifted off the columns towards the device ends.

## Cause

The layout script placed the columns of a multi-finger device at the pitch it computed from the kit rules, 0.475 um for L=0.15 (the generator stretches the gate to 0.185 um between fingers). The generator rounds each half pitch to the 5 nm grid, so it draws the columns 0.48 um apart, and a 30-finger device ends 0.15 um wider than computed.

## Fix

The script rounds each half pitch to the grid in the same way (0.48 um at L=0.15, 0.59 um at 0.3 and 0.79 um at 0.5). Magic then found no Metal1 error in the Gm cell. The same kind of error came back once at the row dummies, because an m1 bar drawn by `hwire` runs on by half its width past its end point; the dummies now stand 1.3 um from the end column.
