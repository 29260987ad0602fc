# Extraction of the capacitor array named by CELL, for the tests
load $::env(CELL)
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o $::env(CELL)_extracted.spice
quit -noprompt
