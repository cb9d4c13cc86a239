# Drawn core: wiring capacitance on the outputs

## Failure

The first extraction put 110 fF of wiring capacitance on each output, 64 fF of it to the summing node of its own side, and 224 fF on each summing node, 18 fF of that to the other one. The estimated wire loads had been 20 fF on each output and 40 fF on each summing node. The lowest maximum-code gain of the macro from 470 to 862 MHz fell to 8.62 dB at tt with this core (`gain_band`, one run under `signoff sim`), against 9.39 dB on the schematic in the last recorded CI run.

## Cause

Each unit of the splitting array is a single finger with its drain and source columns 0.36 um apart, and the generator runs m1 over the whole 2 um of both columns. Magic puts 0.25 fF between the two columns of one unit, and every output drain has a source on each side. The summing-node buses ran side by side for 176 um on m4.

## Fix

The units are drawn with their columns on li only (`viasrc 0 viadrn 0`), with a contact and m1 only under each via, which brings one unit down to 0.10 fF between drain and source. The source, output and supply tracks over each row are 0.78 um apart instead of 0.6 um, and the vss bus runs between the two summing-node buses. The outputs now carry 72 fF of wiring each (34 fF to the summing node) and the summing nodes 160 fF each, 42 fF of which is the drain-to-source wiring of the four cascode switches and none to the other node. The same `gain_band` run then gave 8.71 dB at tt.
