# kvga unit switch layout

# One line-leg switch of ten 2 um fingers
set switch_length 0.13
set switch_width 20
set switch_fingers 10
set contact_cover 50

# Switch row and source pad bottom, as in the core
set switch_x 10.0
set switch_y 78.0
set pad_y 62.0

set out_dir build/layout/switch
file mkdir $out_dir
random seed 1
load kvga_switch -force

# Load the drawing procedures
source [file join [file dirname [info script]] kvga_layout.tcl]

puts "kvga_switch: placing the switch"

# Draw the switch as a line leg, gate wire on the left and tap on the right
mos XMSW sg13_lv_nmos $switch_x $switch_y $switch_width $switch_fingers 0 $contact_cover 0
lassign [split_bars XMSW] dx1 dy1 dx2 dy2 sx1 sy1 sx2 sy2
set tap_x [expr {$sx2 + 1.1}]
set tap_y [expr {($sy1 + $sy2) / 2.0}]
ground_tap $tap_x $tap_y
set gate_x [expr {$dx1 - 0.8}]
set bar_y [gate_out XMSW $gate_x]
wire metal3 $gate_x $bar_y $gate_x $pad_y 0.3

# Spread the sources onto their pad
# The core's leg joins the pad to its tap. Here the pad stops at the source bar, so
# that the source and the body are ports of their own.
stack_rect 2 5 $sx1 $pad_y $sx2 $sy2

# Label the ports
pin D metal2 [expr {($dx1 + $dx2) / 2.0}] [expr {($dy1 + $dy2) / 2.0}]
pin S metal2 [expr {($sx1 + $sx2) / 2.0}] [expr {($sy1 + $sy2) / 2.0}]
pin G metal3 $gate_x [expr {$pad_y + 0.2}] 0.15
pin B metal1 $tap_x $tap_y

puts "kvga_switch: writing $out_dir/kvga_switch.gds"
select top cell
gds write $out_dir/kvga_switch.gds
quit -noprompt
