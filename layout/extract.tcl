# kvga_att_core extraction

# Read the drawn core and flatten it, so device cells don't hide wiring
gds readonly true
gds read $::env(CORE_GDS)
load kvga_att_core
flatten kvga_att_core_flat
load kvga_att_core_flat
select top cell

# Extract devices and capacitance to every net
extract path $::env(EXTRACT_DIR)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $::env(EXTRACT_DIR) -o $::env(EXTRACT_DIR)/kvga_att_core_flat.spice kvga_att_core_flat
quit -noprompt
