# Capacitance extraction of a drawn cell

# Pick the cell, the core unless named
if {[info exists ::env(EXTRACT_CELL)]} {
    set cell $::env(EXTRACT_CELL)
} else {
    set cell kvga_att_core
}

# Read the drawn cell and flatten it, so device cells don't hide wiring
gds readonly true
gds read $::env(EXTRACT_GDS)
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract devices and capacitance to every net
extract path $::env(EXTRACT_DIR)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $::env(EXTRACT_DIR) -o $::env(EXTRACT_DIR)/${cell}_flat.spice ${cell}_flat
quit -noprompt
