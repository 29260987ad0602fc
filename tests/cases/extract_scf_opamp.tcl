# Extraction of scf_opamp for the tests
load scf_opamp
select top cell
extract path .
extract all
ext2spice lvs
ext2spice -o scf_opamp_extracted.spice
quit -noprompt
