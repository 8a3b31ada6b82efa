# ============================================================================
# xschemrc    the kit's xschem set-up and the project's own symbols
# ============================================================================
# The kit's file sets the symbol paths of sg13g2_pr and the ngspice models;
# this folder's symbols (the device cells, the LNA and its line pieces) are
# found after them.

# The kit's file takes its process from PDK and stops where that names
# another kit, so PDK is set here for every run.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
