# this folder, for tia3.sym; the devices library is on the default path
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
