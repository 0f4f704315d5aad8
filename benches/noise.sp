* kvga noise: noise of the enabled chain between 50 ohm ports at codes 0 and 31

.include $ROOT/benches/kvga_fixture.inc

* Enabled chain at the swept code
VEN EN 0 {vdig}
XREF EN IREF kvga_reference
XCODE A0 A1 A2 A3 A4 kvga_code code={code}
XPKGC VCC VCCP kvga_package
XPKGD VDD VDDP kvga_package
XDUT RFIN RFOUT A0 A1 A2 A3 A4 EN IREF VCCP VDDP 0 kvga

* Noiseless port terminations, so the input noise holds the chain's own noise alone
VRF RFSOURCE 0 DC 0 AC 1
RSOURCE RFSOURCE RFIN 50 noisy=0
RLOAD RFOUT 0 50 noisy=0

* Keep the default sparse solver, because KLU breaks .noise.
.control
set wr_singlescale
set wr_vecnames
foreach state 0 31
  alterparam code = $state
  reset
  noise v(rfout) vrf lin 9 22.0g 23.6g
  setplot previous
  wrdata noise_{$state}.txt inoise_spectrum onoise_spectrum
end
.endc

.end
