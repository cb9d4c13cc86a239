# ngspice files in the project root

## Failure

After a run of the model bench the project root held a new file `bsim4v5.out`.

## Cause

The bench ran ngspice from the project root, so that the relative `.include` lines of its decks resolved. The BSIM4 model writes its parameter warnings into `bsim4v5.out` in the working folder.

## Fix

The bench copies every project file that a deck includes into the deck and runs ngspice in its own run folder. A deck that includes a missing file stops the bench.
