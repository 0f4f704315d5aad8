* kvga stability: S-parameters of the 32 states from 1 to 50 GHz

* Sweep in 0.5 GHz steps at each code
.control
set code_sweep = ( lin 99 1g 50g )
.endc

.include $ROOT/benches/kvga_fixture.inc
XPORTS VCC VDD kvga_ports

.end
