* kvga ac: S-parameters of the 32 states across the band

* Sweep 22.0 to 23.6 GHz in 0.2 GHz steps at each code
.control
set code_sweep = ( lin 9 22.0g 23.6g )
.endc

.include $ROOT/benches/kvga_fixture.inc
XPORTS VCC VDD kvga_ports

.end
