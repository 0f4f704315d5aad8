* kvga_ind
.subckt kvga_ind A B l=270p

* series loss for Q of 15 at 22.8 GHz
RS A M {2*3.14159265*22.8e9*l/15}
LS M B {l}
.ends
