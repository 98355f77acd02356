# xschem set-up of sitlatch: the kit's own xschemrc, then the project's designs as a library,
# so that a bench names its block's symbol as BLOCK/xschem/BLOCK.sym.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]/designs]
