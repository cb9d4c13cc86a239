# Drawn core: tap strips

## Failure

The first substrate rings gave end-of-line errors on every tap strip (licon.7, li.5, met1.5) and contact-width errors at the ring corners (licon.1, mcon.1). Once those were mended, the full Magic rules found 149 latch-up errors (LU.2, N-diff farther than 15 um from a P-tap) in the enable switch rows of the Gm cells.

## Cause

The strips ran their contacts to the end of the implant, li and m1, which leaves less than the one-sided end enclosure, and the contacts of two strips overlapped in an L at each corner. The Gm cell had taps only in its outer ring, which is up to 22 um away from the middle of the 10 um wide enable switch.

## Fix

The contacts of a strip now stop at its end points while the implant, li and m1 run 0.215, 0.165 and 0.145 um further, and the vertical strips of a ring keep their contacts 0.3 um clear of the corners. A tap strip is drawn across the Gm cell between every pair of device rows, so no N-diff is more than about 6 um from a tap. The Gm cell grew by 1.5 um to 59.1 um in height.
