Converter core start-up from a VDD ramp with the clock running

* Shunt the nodes held only by capacitors so the starting point exists.
* 1e12 Ohm leaks under 1 pA. The charge tolerance is scaled to the circuit's femtocoulomb charges, as in the
* convert deck, because with the default the transient stopped at a clock edge at ss with fast passives.
.options rshunt=1e12 chgtol=1e-16

.param tper={1/32768} tramp=10u
.param dvbe=0.0822 vbe=0.70 fecm=0.65

* supply, bias current and clock ramp together
VDD VDD 0 PWL(0 0 {tramp} {vdd})
VSS VSS 0 0
IREF VDD IBIAS PWL(0 0 {tramp} 100n)
VCKU CKU 0 PULSE(0 1 0 10n 10n {tper/2-10n} {tper})
BCK CKS 0 V=V(VDD)*V(CKU)
RCK CKS CLK 1k

* sequencer levels, INT_RST high up to the end of the first full cycle
VRST RSTS 0 PWL(0 0 {tramp} {vdd} {2*tper+20n} {vdd} {2*tper+30n} 0)
RRST RSTS INT_RST 1k
VREF REFS 0 0
RREF REFS REF_SEL 1k
VCHP CHPS 0 0
RCHP CHPS CHOP 1k

* front end and PTAT core outputs, coming up with the supply
VFEP FEPS 0 PWL(0 0 {tramp} {fecm})
VFEN FENS 0 PWL(0 0 {tramp} {fecm})
RFEP FEPS FE_P 400k
RFEN FENS FE_N 400k
VQ1 VBE1S 0 PWL(0 0 {tramp} {vbe+dvbe/2})
VQ24 VBE24S 0 PWL(0 0 {tramp} {vbe-dvbe/2})
RQ1 VBE1S VBE1 260k
RQ24 VBE24S VBE24 260k

* external reference taps
VRLS VRLS 0 PWL(0 0 {tramp} 0.14)
VRHS VRHS 0 PWL(0 0 {tramp} 0.26)
RRL VRLS VRL 20k
RRH VRHS VRH 20k

* converter core
XBIAS VDD VSS IBIAS VCM IB_FE IB_PTAT IB_OTA VSS bias
RFEL IB_FE VDD 1meg
RPTL IB_PTAT VDD 1meg
XCLK VDD VSS CLK VSS P1 P1B P2 P2B P1E P2E CKC PREB clkgen
XSW VDD VSS P1 P1B P2 P2B BS BSB REF_SEL CHOP SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH REFB CHOPB swlogic
XINT VDD VSS FE_P FE_N VBE1 VBE24 VRL VRH VCM OTA_INP OTA_INN OTA_OUTP OTA_OUTN P1 P1B P2 P2B SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH P1E P2E INT_RST REF_SEL REFB sc_int
XOTA VDD VSS IB_OTA OTA_INP OTA_INN OTA_OUTP OTA_OUTN VCM P1 P2 CHOP CHOPB OTA_VCMFB OTA_VBN ota
XCMP VDD VSS OTA_OUTP OTA_OUTN CKC PREB BS BSB VSS comparator

* core wire loads
XWC1 P1 VSS cparasitic c=30f
XWC2 P2 VSS cparasitic c=30f
XWC3 P1E VSS cparasitic c=30f
XWC4 P2E VSS cparasitic c=30f
XWC5 CKC VSS cparasitic c=20f
XWC15 PREB VSS cparasitic c=20f
XWC6 BS VSS cparasitic c=50f
XWC16 BSB VSS cparasitic c=50f
XWC17 P1B VSS cparasitic c=30f
XWC18 P2B VSS cparasitic c=30f
XWC7 FE_P VSS cparasitic c=40f
XWC8 FE_N VSS cparasitic c=40f
XWC9 VBE1 VSS cparasitic c=40f
XWC10 VBE24 VSS cparasitic c=40f
XWC11 VCM VSS cparasitic c=40f
XWC12 OTA_OUTP VSS cparasitic c=20f
XWC13 OTA_OUTN VSS cparasitic c=20f
XWC14 IBIAS VSS cparasitic c=50f

.control
set num_threads=1
save v(vdd) v(vcm) v(ota_outp) v(ota_outn) v(ota_vcmfb) v(clk)

* The clock rises at every multiple of tper, and cycle 1 (from tper) is the
* reset cycle. We read the common mode 100 ns before the rising edge at
* 9*tper, which is the end of phi2 in the eighth full cycle after the ramp.
let tper = 1/32768
let tend = 9*tper+1e-6
tran 0.5u $&tend 0 0.5u
let tm = 9*tper-100n
let ocm = (v(ota_outp)+v(ota_outn))/2
let np = length(time)
let at = floor(np*mean(time lt tm)+0.5)
set at = "$&at"
if $at gt 0
  if $at lt $&np
    let err = 1000*(ocm[$at]-v(vcm)[$at])
    let vcmmv = 1000*v(vcm)[$at]
    echo "cm_err_mv = $&err"
    echo "vcm_mv = $&vcmmv"
  else
    echo ERROR: the run ended before the end of the eighth cycle
  end
else
  echo ERROR: the run ended before the end of the eighth cycle
end
.endc
.end
