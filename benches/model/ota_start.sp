Pirel model figures: starting point of the OTA's DC loop

.include $DECKS/ota_loop.spice
.include ota_sequence.spice

.control
set num_threads=1

* The sweep's first point, solved at a relative tolerance of 1e-3, where the operating point from scratch
* converged for every seeded part that was tried. Its node voltages become the sweep's nodesets.
option reltol=1e-3 rshunt=1e12 itl2=200
let supply = @vdd[dc]
print supply
dc vcfg 0 0 1 temp 0 0 1
wrnodev ota_start.ic
.endc
.end
