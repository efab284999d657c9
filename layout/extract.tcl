# ============================================================================
# extract.tcl  flat extraction of the read-out core for LVS and PEX
# ============================================================================
# Run in build/layout/extract, beside the cells in build/layout.

path search ..
load cim_core
cellname rename cim_core cim_core_cells
flatten cim_core
load cim_core
select top cell

# one pass with the default options: devices, capacitance and coupling
extract all

# devices and connectivity
ext2spice lvs
ext2spice -o cim_core_lvs.spice

# capacitance to substrate and between nets, no resistance
ext2spice cthresh 0
ext2spice -o cim_core_pex.spice
quit -noprompt
