# ----------------------------------------------------------------------------
# xschemrc   xschem set-up for the derivedladder cells
# ----------------------------------------------------------------------------

# kit set-up
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}
set env(PDK) sky130A
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]

# The kit default opens its own test bench on start-up.
set XSCHEM_START_WINDOW {}
