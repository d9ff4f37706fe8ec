# Project xschem setup

# Start from the PDK setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Add the project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
