# Drawn core: bias rails in the core_steps bench

## Failure

With `bias` listed as a cell of `signoff/vga_core.toml` (with no layout), the core_fine_steps row was met at every corner but judged failed, with "bias has no layout yet; met on the schematic".

## Cause

A row of a drawn block must be met on extracted netlists. The bench takes `vbn`, `vcas` and the gate bias from the bias cell, which is not drawn, so sign-off counted the row as a schematic result.

## Fix

The deck includes `cells/bias.spice` as bench equipment, like the kit buffers on the code pins, and only `vga_core` is listed. Sign-off notes the kit devices of the deck that are in no layout, and judges the row on the extracted core.
