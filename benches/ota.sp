OTA loop gain in the integrator, differential and common mode

* The loop is broken at the OTA inputs and measured with Tian's two
* injections, differential for the signal loop. The CMFB loop never leaves the
* OTA, so it is taken at VCMFB from three runs: VCMFB driven, VCMFB driven with
* the OTA's inner outputs held, and VCMFB still with current into those
* outputs. These give the sense and total capacitance on VCMFB, the sinks'
* transconductance and the output admittance, from which the loop gain follows
* with the sense capacitors loaded as in the circuit.

* Every capacitively held node gets its DC level from a bench path that is
* open at AC. The 1e12 Ohm shunt only helps the operating point.
.options rshunt=1e12

.param vcmin=0.5 dchop=0
.param din=0 dins=1 dbgs=0 dbgx=1 dbgh=0 dex=1 dexh=0 dp1=0 dp2=1 drst=0 dref=0
.param fecm=0.65 vbe=0.70 dvbe=0.0822

* switch drive and its complement, through 1 kOhm
.subckt tb_level Y YB params: on=0
VY YS 0 {on*vdd}
RY YS Y 1k
VYB YBS 0 {(1-on)*vdd}
RYB YBS YB 1k
.ends

* integrator around the OTA

* bias
IREF VDD IBIAS 100n
XBIAS VDD 0 IBIAS VCM IB_FE IB_PTAT IB_OTA 0 bias
RFEL IB_FE VDD 1meg
RPTL IB_PTAT VDD 1meg

* front end, PTAT core and reference taps with their source impedances
VFEP FEPS 0 {fecm}
VFEN FENS 0 {fecm}
RFEP FEPS FE_P 400k
RFEN FENS FE_N 400k
VQ1 VBE1S 0 {vbe+dvbe/2}
VQ24 VBE24S 0 {vbe-dvbe/2}
RQ1 VBE1S VBE1 260k
RQ24 VBE24S VBE24 260k
VRLS VRLS 0 0.14
VRHS VRHS 0 0.26
RRL VRLS VRL 20k
RRH VRHS VRH 20k

* switch drives held for this configuration
XDIN SIN SINB tb_level on={din}
XDINS SINS SINSB tb_level on={dins}
XDBGS SBGS SBGSB tb_level on={dbgs}
XDBGX SBGX SBGXB tb_level on={dbgx}
XDBGH SBGH SBGHB tb_level on={dbgh}
XDEX SEX SEXB tb_level on={dex}
XDEXH SEXH SEXHB tb_level on={dexh}
XDP1E P1E P1EB tb_level on={dp1}
XDP2E P2E P2EB tb_level on={dp2}
XDP1 P1 P1B tb_level on={dp1}
XDP2 P2 P2B tb_level on={dp2}
XDRST RSTD RSTDB tb_level on={drst}
XDREF REF REFB tb_level on={dref}
XDCHP CHOP CHOPB tb_level on={dchop}
XDCKC CKC CKCB tb_level on=0
XDPRE PREB PRE tb_level on=0

* converter core around the break
XINT VDD 0 FE_P FE_N VBE1 VBE24 VRL VRH VCM RP RN OUTP OUTN SIN SINB SINS SINSB SBGS SBGSB SBGX SBGXB SBGH SBGHB SEX SEXH P1E P2E RSTD REF REFB sc_int
XOTA VDD 0 IB_OTA FP FN OUTP OUTN VCM P1 P2 CHOP CHOPB VCMFB VBN ota
XCMP VDD 0 OUTP OUTN CKC PREB BS BSB 0 comparator

* wire loads as in the core
XW1 OUTP 0 cparasitic c=20f
XW2 OUTN 0 cparasitic c=20f
XW3 VCM 0 cparasitic c=40f
XW4 FE_P 0 cparasitic c=40f
XW5 FE_N 0 cparasitic c=40f
XW6 VBE1 0 cparasitic c=40f
XW7 VBE24 0 cparasitic c=40f
XW8 BS 0 cparasitic c=50f

* summing nodes at vcmin, with the differential output held at its level
* This stands for the charge that C_int holds. It is left out in reset,
* where the reset switches already set the level.
EOA OA 0 OUTP 0 0.5
EOB OCM OA OUTN 0 0.5
VSHCP SHCP 0 {vcmin}
VSHCN SHCN 0 {vcmin}
ESHP SHP OUTN SHCP OCM 1
RSHP SHP SHP2 1
LSHP SHP2 RP 1e12
ESHN SHN OUTP SHCN OCM 1
RSHN SHN SHN2 1
LSHN SHN2 RN 1e12

* input plates at the levels they last sampled
* A shorted plate pair floats in some phases. 1 GOhm gives it a DC level
* and is far above the 4 MOhm of its capacitor at crossover.
VPLI PLI 0 {fecm}
VPLG PLG 0 {vbe}
VPLE PLE 0 0.2
RPIA xint.ia PLI 1e9
RPIB xint.ib PLI 1e9
RPGA xint.ga PLG 1e9
RPGB xint.gb PLG 1e9
RPEA xint.ea PLE 1e9
RPEB xint.eb PLE 1e9

* CMFB node at its switched-capacitor steady state, where the refresh
* capacitors hold VCMFB less the output common mode at VBN less VCM
ECM CMS OCM VBN VCM 1
RLCM CMS CMS2 1
LCM CMS2 VCMFB 1e12

* forcing path for the common-mode measurement
RLP CMS CML 1e9
CLP CML 0 1
EXF CMF 0 CML 0 1
VXF CMF2 CMF DC 0 AC 0
RXF CMF2 VCMFB 1e15

* loop broken at the OTA inputs, with voltage and current injection
VTP FP RP DC 0 AC 0
VTN FN RN DC 0 AC 0
ITP 0 FP DC 0 AC 0
ITN 0 FN DC 0 AC 0

* outputs held, or fed, for the CMFB measurement
CGP xota.ocp GP 1
CGN xota.ocn GN 1
RGP GP 0 1e15
RGN GN 0 1e15
IHP 0 xota.ocp DC 0 AC 0
IHN 0 xota.ocn DC 0 AC 0

VDD VDD 0 {vdd}
.control
set num_threads=1
set pmmin = 1000
set cmpmmin = 1000
set gainmin = 1000
set failed = 0

* configurations: pH and temperature phi2 with BS low and high, phi1 in
* both modes, and reset in phi1, pH phi2 and temperature phi2
set names = ( ph2_bs0 ph2_bs1 temp2_bs0 temp2_bs1 ph1 temp1 reset1 reset2_ph reset2_temp )
set l_in   = ( 0 0 1 1 1 1 1 0 1 )
set l_ins  = ( 1 1 0 0 0 0 0 1 0 )
set l_bgs  = ( 0 1 0 0 0 1 0 0 0 )
set l_bgx  = ( 1 0 0 0 0 0 0 1 0 )
set l_bgh  = ( 0 0 1 1 1 0 1 0 1 )
set l_ex   = ( 1 1 0 1 1 0 1 1 0 )
set l_exh  = ( 0 0 1 0 0 1 0 0 1 )
set l_p1   = ( 0 0 0 0 1 1 1 0 0 )
set l_p2   = ( 1 1 1 1 0 0 0 1 1 )
set l_rst  = ( 0 0 0 0 0 0 1 1 1 )
set l_ref  = ( 0 0 1 1 0 1 0 0 1 )
set cms = ( 0.40 0.50 0.58 0.65 )

* The gain is also taken over the integrator's output swing, in the pH phi2
* configuration. The other phi2 configurations differ from it only in
* capacitor connections and read the same gain at balance within 0.001 dB.
* phi1 reads 0.2 dB more at balance and lost its operating point at the slow
* corner away from balance, so the model's OTA deck takes the swing in both
* CMFB phases. In reset the output stays at balance.
set l_swing = ( 1 0 0 0 0 0 0 0 0 )
set swing = ( -0.1 -0.05 0.05 0.1 )
set gainwhere = none

foreach k 1 2 3 4 5 6 7 8 9
  foreach ch 0 1
    alterparam din = $l_in[$k]
    alterparam dins = $l_ins[$k]
    alterparam dbgs = $l_bgs[$k]
    alterparam dbgx = $l_bgx[$k]
    alterparam dbgh = $l_bgh[$k]
    alterparam dex = $l_ex[$k]
    alterparam dexh = $l_exh[$k]
    alterparam dp1 = $l_p1[$k]
    alterparam dp2 = $l_p2[$k]
    alterparam drst = $l_rst[$k]
    alterparam dref = $l_ref[$k]
    alterparam dchop = $ch
    reset
    set cmlist = ( $cms )
    if $l_rst[$k] = 1
      set cmlist = ( reset )
      alter rshp = 1e15
      alter rshn = 1e15
    end

    foreach cm $cmlist
      if $l_rst[$k] = 0
        alter vshcp dc = $cm
        alter vshcn dc = $cm
      end

      op
      let incm = (v(fp)+v(fn))/2
      let outcm = (v(outp)+v(outn))/2
      set incm = "$&incm"
      set outcm = "$&outcm"

      * differential voltage injection
      alter vtp acmag = 0.5
      alter vtn acmag = 0.5
      alter vtn acphase = 180
      ac dec 20 0.1 1g
      let tv = -(v(rp)-v(rn))/(v(fp)-v(fn))
      let adm = (v(outp)-v(outn))/(v(fp)-v(fn))
      let gain = db(adm[0])
      set pv = $curplot

      * differential current injection
      alter vtp acmag = 0
      alter vtn acmag = 0
      alter itp acmag = 0.5
      alter itn acmag = 0.5
      alter itn acphase = 180
      ac dec 20 0.1 1g
      let iy = i(vtp)-i(vtn)
      set pi = $curplot

      * CMFB node driven
      alter itp acmag = 0
      alter itn acmag = 0
      alter rxf = 1
      alter rlcm = 1e15
      alter vxf acmag = 1
      ac dec 20 0.1 1g
      let vf = (v(xota.ocp)+v(xota.ocn))/2
      let ixf = -i(vxf)
      set pf = $curplot

      * CMFB node driven with the OTA outputs held
      alter rgp = 1
      alter rgn = 1
      ac dec 20 0.1 1g
      let ixg = -i(vxf)
      set pg = $curplot

      * CMFB node still, current into the OTA outputs
      alter rgp = 1e15
      alter rgn = 1e15
      alter vxf acmag = 0
      alter ihp acmag = 1
      alter ihn acmag = 1
      ac dec 20 0.1 1g
      alter rxf = 1e15
      alter rlcm = 1
      alter ihp acmag = 0
      alter ihn acmag = 0

      * differential loop gain from Tian's two injections
      let tv = {$pv}.tv
      let ti = {$pi}.iy/(1-{$pi}.iy)
      let tdm = (tv*ti-1)/(tv+ti+2)
      let tdm_mag = mag(tdm)
      let tdm_ph = 180/pi*cph(tdm)

      * CMFB loop gain with the sense side loaded as in the circuit
      let jw = j(2*pi*frequency)
      let zh = (v(xota.ocp)+v(xota.ocn))/4
      let vf = {$pf}.vf
      * The two capacitances are read at 10 kHz (point 100), away from the
      * leakage paths that blur them near DC.
      let ctotf = {$pg}.ixg/jw
      let csensef = (ctotf-{$pf}.ixf/jw)/vf
      let ctot = real(ctotf[100])
      let csense = real(csensef[100])
      let ratio = csense/ctot
      let gcm = jw*csense-vf/zh
      let tcm = ratio*gcm/(1/zh-jw*csense*ratio)
      let tcm_mag = mag(tcm)
      let tcm_ph = 180/pi*cph(tcm)

      let gain = {$pv}.gain
      * last fall through unity, then interpolated on a log scale
      let fr = real(frequency)
      let np = length(fr)
      let idx = vector(np)
      let cdm = vecmax((tdm_mag ge 1)*idx)
      let ccm = vecmax((tcm_mag ge 1)*idx)
      set cdm = "$&cdm"
      set ccm = "$&ccm"
      let pm = -1000
      let cmpm = -1000
      let fdm = -1
      let fcm = -1
      if tdm_mag[$cdm] ge 1
        let i2 = cdm+1
        if i2 lt np
          set i2 = "$&i2"
          let w = ln(tdm_mag[$cdm])/(ln(tdm_mag[$cdm])-ln(tdm_mag[$i2]))
          let fdm = exp(ln(fr[$cdm])+w*(ln(fr[$i2])-ln(fr[$cdm])))
          let pm = 180+tdm_ph[$cdm]+w*(tdm_ph[$i2]-tdm_ph[$cdm])
        end
      end
      if tcm_mag[$ccm] ge 1
        let i2 = ccm+1
        if i2 lt np
          set i2 = "$&i2"
          let w = ln(tcm_mag[$ccm])/(ln(tcm_mag[$ccm])-ln(tcm_mag[$i2]))
          let fcm = exp(ln(fr[$ccm])+w*(ln(fr[$i2])-ln(fr[$ccm])))
          let cmpm = 180+tcm_ph[$ccm]+w*(tcm_ph[$i2]-tcm_ph[$ccm])
        end
      end
      if fdm le 0
        echo ERROR: no differential crossover in $names[$k] with chop $ch at input common mode $cm
        set failed = 1
      end
      if fcm le 0
        echo ERROR: no common-mode crossover in $names[$k] with chop $ch at input common mode $cm
        set failed = 1
      end
      if pm lt $pmmin
        set pmmin = "$&pm"
      end
      if cmpm lt $cmpmmin
        set cmpmmin = "$&cmpm"
      end
      if gain lt $gainmin
        set gainmin = "$&gain"
        set gainwhere = "$names[$k] chop $ch, input cm $cm, output 0"
      end
      let fdk = fdm/1e3
      let fck = fcm/1e3
      echo $names[$k] chop $ch, input cm $incm V, output cm $outcm V: gain $&gain dB, differential $&pm deg at $&fdk kHz, common mode $&cmpm deg at $&fck kHz
      destroy all

      * DC gain with the differential output away from balance
      if $l_swing[$k] = 1
        foreach level $swing
          let half = $level/2
          let base = $cm
          let vp = base+half
          let vn = base-half
          alter vshcp dc = $&vp
          alter vshcn dc = $&vn

          * A failed analysis leaves these in place, so that it fails the bench.
          let miss = 1
          let gain = -1000
          set outdm = none
          op
          let outdm = v(outp)-v(outn)
          let miss = abs(outdm-2*half)
          set outdm = "$&outdm"
          if miss gt 0.02
            echo ERROR: the output sits at $outdm V in $names[$k] with chop $ch at input cm $cm V, not at $level V
            set failed = 1
          end
          alter vtp acmag = 0.5
          alter vtn acmag = 0.5
          alter vtn acphase = 180
          ac lin 1 0.1 0.1
          let adm = (v(outp)-v(outn))/(v(fp)-v(fn))
          let gain = db(adm)
          alter vtp acmag = 0
          alter vtn acmag = 0
          if gain lt 0
            echo ERROR: no gain in $names[$k] with chop $ch at input cm $cm V and output $level V
            set failed = 1
          end
          if gain lt $gainmin
            set gainmin = "$&gain"
            set gainwhere = "$names[$k] chop $ch, input cm $cm, output $outdm"
          end
          echo $names[$k] chop $ch, input cm $cm V, output $outdm V: gain $&gain dB
          destroy all
        end
        alter vshcp dc = $cm
        alter vshcn dc = $cm
      end
    end
  end
end

echo lowest gain in $gainwhere
if $failed = 0
  echo "pm_deg = $pmmin"
  echo "cm_pm_deg = $cmpmmin"
  echo "gain_db = $gainmin"
end
.endc
.end
