# Model gain table broken by an ngspice note

## Failure

At ss_cold the model bench stopped with `unreadable gain line: 'transistor_gain 17 Note: Starting dynamic gmin stepping'`. The other three corners passed.

## Cause

The bench ran ngspice with its standard error joined to its output. The operating point of code 17 needed gmin stepping at ss_cold, and ngspice wrote its note on standard error in the middle of the echoed gain line.

## Fix

`scripts/model_bench.py` keeps the two streams in separate files (`NAME.log` and `NAME.err`), reads the gains from the output alone and looks for errors in both. The reader still rejects a line of that form, which is kept as a test case.
