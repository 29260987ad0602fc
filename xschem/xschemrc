# xschem set-up of the project
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Put the sized copies in build/xschem ahead of the unsized schematics beside this file, so that a
# section netlists its cells with their sizes.
set XSCHEM_LIBRARY_PATH "[file normalize [file dirname [info script]]/../build/xschem]:$XSCHEM_LIBRARY_PATH:[file dirname [info script]]"
