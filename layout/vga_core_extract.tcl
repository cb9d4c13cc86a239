# ------------------------------------------------------------------------------
# vga_core_extract.tcl  capacitance extraction of the drawn core for simulation
# ------------------------------------------------------------------------------
# The macro benches simulate this netlist. The core is drawn as about a
# thousand unit fingers; simulated finger by finger, a 0.6 us loop run took
# over 6 minutes against 68 s with the schematic (2026-12-22). The fingers of
# one device share all four nets, so ext2spice merges them into one device
# with m units; the wiring capacitance is extracted as drawn. scripts/core_netlist.py then gives
# the subcircuit the schematic's port order and each merged device its mult,
# which scales the kit's mismatch as m independent units.

# paths from the project root
set out_dir build/layout
cd $out_dir

gds read vga_core.gds
load vga_core
flatten vga_core_flat
load vga_core_flat
select top cell

# capacitance only, every coupling kept
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o vga_core_merged_raw.spice
quit -noprompt
