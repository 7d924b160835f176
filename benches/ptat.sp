Pirel PTAT core, chopped delta VBE against kT/q ln 24

* supply and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IBIAS 100n
XBIAS VDD VSS IBIAS VCM IB_FE IB_PTAT IB_OTA VSS bias
* Where bias is not one of the configuration's cells (the drawn core's own sign-off), its schematic comes
* from here. Elsewhere signoff drops this copy for its own.
.include ../ip/bias.spice

* loads on the unused sinks, as their own blocks' PMOS diodes
XLFE IB_FE IB_FE VDD VDD sg13_lv_pmos w=2u l=8u ng=1
XLOTA IB_OTA IB_OTA VDD VDD sg13_lv_pmos w=2u l=8u ng=1

* core supply through an ammeter
VIDD VDD VDDC 0

* chopper state
VCHS CHOPS 0 0
RCH CHOPS CHOP 1k

XPTAT VDDC VSS IB_PTAT CHOP VBE1 VBE24 ptat_core

* simulator temperature in kelvin
BTK TK 0 V=temper+273.15

.control
set num_threads=1
set failed = 0

* A failed op leaves an empty plot, so a missing node voltage marks it.
* chopper at 0
destroy all
op
let dvbe_low = v(VBE1) - v(VBE24)
let vbe_low = v(VBE1)
let idd_low = abs(i(VIDD))
let kelvin = v(TK)
let supply = v(VDD)
set dvbe_low = "$&dvbe_low"
set vbe_low = "$&vbe_low"
set idd_low = "$&idd_low"
set kelvin = "$&kelvin"
set supply = "$&supply"
set tag = "x$dvbe_low$supply"
strcmp stale $tag "x"
if $stale eq 0
  set failed = 1
  set supply = 0
  echo "error: operating point with CHOP low did not converge"
end

* chopper at VDD
alter VCHS dc = $supply
destroy all
op
let dvbe_high = v(VBE1) - v(VBE24)
let vbe_high = v(VBE1)
let idd_high = abs(i(VIDD))
set dvbe_high = "$&dvbe_high"
set vbe_high = "$&vbe_high"
set idd_high = "$&idd_high"
set tag = "x$dvbe_high"
strcmp stale $tag "x"
if $stale eq 0
  set failed = 1
  echo "error: operating point with CHOP high did not converge"
end

* A converged point must still look like a forward-biased pair.
if $failed eq 0
  let vbe_min = $vbe_low
  let vbe_max = $vbe_low
  if $vbe_high lt $vbe_low
    let vbe_min = $vbe_high
  else
    let vbe_max = $vbe_high
  end
  let dvbe_min = $dvbe_low
  let dvbe_max = $dvbe_low
  if $dvbe_high lt $dvbe_low
    let dvbe_min = $dvbe_high
  else
    let dvbe_max = $dvbe_high
  end
  if vbe_min lt 0.4
    set failed = 1
    echo "error: VBE1 below 0.4 V, the sources are not reaching the pair"
  end
  if vbe_max gt 0.9
    set failed = 1
    echo "error: VBE1 above 0.9 V"
  end
  if dvbe_min lt 0.04
    set failed = 1
    echo "error: delta VBE below 40 mV in one chopper state"
  end
  if dvbe_max gt 0.12
    set failed = 1
    echo "error: delta VBE above 120 mV in one chopper state"
  end
end

if $failed eq 0
  let dvbe = ($dvbe_low + $dvbe_high) / 2
  let ideal = 86.17343e-6 * $kelvin * ln(24)
  let dvbe_err_pct = 100 * (dvbe / ideal - 1)
  let dvbe_mv = 1000 * dvbe
  let idd_ua = 1e6 * ($idd_low + $idd_high) / 2
  echo "dvbe_err_pct = $&dvbe_err_pct"
  echo "dvbe_mv = $&dvbe_mv"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
