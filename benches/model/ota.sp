Pirel model figures: DC open-loop gain and offset of the OTA over temperature and output swing

.include $DECKS/ota_loop.spice
.include ota_sequence.spice
.include ota_start.ns

.control
set num_threads=1
option reltol=1e-6

* Without a shunt and with ngspice's 50 iterations a point, some points of the swing did not converge from
* their neighbour and fell back to an operating point from scratch, which failed or ended 0.1 dB apart.
* ngspice's gmin stepping ends at the larger of gmin (1e-12 S) and the shunt, and then drops to the shunt in
* one solve. With a 1e15 Ohm shunt that last drop of three decades failed at the slow corner's first point,
* so the shunt equals gmin. It loads the cascodes and reads the gain about 0.35 dB low, which only adds
* leakage to the model. Two points of 100 seeded parts needed more than 200 iterations to follow a change of
* the injection's sign at this tolerance, so the limit is 1000.
option rshunt=1e12 itl2=1000

let supply = @vdd[dc]
print supply

* Configurations inner and temperature outer, in steps of 1 degC so that 27 degC lies on it. The first
* point starts from the nodesets of ota_start.sp, and every later one from its neighbour. Solved on its
* own, each configuration's step at 27 degC came out up to 3 % off its neighbours.
dc vcfg 0 72 1 temp 0 50 1
let outcm = (v(outp) + v(outn)) / 2
let incm = (v(inp) + v(inn)) / 2
let vin = v(probe) / 1e4
wrdata ota_steps.txt v(tc) v(cfg) v(b1) v(out) v(outp, outn) vin outcm incm
.endc
.end
