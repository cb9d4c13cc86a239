# Silent failures of the d_cosim build

## Failure

`ngspice vlnggen` returned status 0 on an RTL file with a syntax error and built no library. A comment in `rtl/agc_cosim.v` stopped Verilator with BADVLTPRAGMA.

## Cause

vlnggen ends with status 0 when Verilator or the C++ compiler fails. It also refuses to run in a folder that holds an `inputs.h` from an earlier failed build. Verilator reads a comment whose first word is its own name as a pragma.

## Fix

`make cosim` clears `build/cosim`, runs vlnggen there, and fails when no `agc_cosim.so` comes out. RTL comments never start with the tool's name. The library is named after the first `.v` argument, so `rtl/agc_cosim.v` keeps its `.v` name. Quoted d_cosim paths keep their case, and `$ROOT` is replaced only by the sign-off run, so a plain ngspice run needs the path written out (the smoke test substitutes it).
