# the devices library and this folder, for tia3.sym
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
