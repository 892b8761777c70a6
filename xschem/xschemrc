# xschem settings for the project's symbols and schematics
# Symbols are placed by bare name, from the system's devices and this folder
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices:[file dirname [file normalize [info script]]]
