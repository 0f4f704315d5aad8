# kvga_att_core resistance extraction

# Read the drawn core and flatten it
gds readonly true
gds read $::env(CORE_GDS)
load kvga_att_core
flatten kvga_att_core_flat
load kvga_att_core_flat
select top cell

# Drop the port labels listed in ERASE_LABELS, so that one ground pin drives the net
foreach area [split $::env(ERASE_LABELS) ";"] {
    if {[llength $area] != 4} continue
    lassign $area x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase labels
}

# Extract, then split every net into its resistor network
extract path $::env(RC_DIR)
extract do resistance
extract all
ext2sim labels on
ext2sim -p $::env(RC_DIR)
extresist tolerance $::env(RC_TOLERANCE)
extresist all
quit -noprompt
