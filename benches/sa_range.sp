sa_range: StrongARM latch and NAND SR latch over the preamplifier-output common-mode range
* The latches under test: each main latch that a slice uses, side by side
* in one run (spice/strongarm.spice: strongarm_w2 in slice_k0, slice_k1 and
* slice_k2, strongarm_w3 in slice), each with its own source resistors,
* clock inverter, SR latch and Q load; every figure below is the worse of
* the two.
* Design-review finding R1: the latch must decide right at every common mode
* that the preamplifier output can take (1.1-1.5 V over the corners; 1.05 V
* is added below it). For each common mode, one transient of 24 clock cycles
* at fclk (250 MHz; the input pattern's times assume its 4 ns period):
*   cycles 0-7   differential +5 / -5 mV alternating (Q toggles every cycle:
*                correctness and decision time),
*   cycles 8-23  hysteresis probes: a full decision of +-20 mV, then a small
*                input of the other sign (3, 1, 0.3, 0.1 mV), both polarities.
* The inputs come from a source resistance of 6.3 kohm, the preamp's
* output resistance (each side, at low frequency) at its softest corner:
* 5.3 kohm at tt, 5.8 ss_cold, 6.3 ss_hot, 4.8 ff_hot and 4.7-6.1 over the
* crossings (AC runs of spice/preamp.spice alone with its ladder and bias,
* schematic; review of the first cut, C7: the first cut's 4 kohm was 2.3
* times stiffer than its preamp). One value at every corner, the softest,
* since a softer source shows more kickback and a slower decision. 20 fF at
* each input stands for the preamp's own output capacitance (an estimate),
* so kickback is seen as the preamp would see it. The clock comes from a 50
* ohm source with 60 ps edges into an inverter of this bench, so CLKI has a
* real edge. Q is loaded as in the
* slice: 5 fF of wire plus one inverter of a flip-flop's D-input size.
* The schematic runs at nominal mismatch (none): the ideal decision is the
* sign of the input, so a wrong sign at the small probes is hysteresis.
* Prints:
*   sa_ok       1 if every +-5 and +-20 mV decision at every common mode was right
*   sa_tdec_ns  worst CLKI 50% (at the latch pin) to Q 50%, on the +-5 mV cycles
*   sa_hyst_mv  upper bound on hysteresis: the smallest probe size that still
*               decided right, with every larger probe right too (5 = only the
*               +-5 mV cycles were right, 20 = none)
*   sa_kick_mv  worst kickback at an input node, behind its source resistance
*   sa_kickd_mv worst differential kickback (what the preamp output sees as signal)
*   sa_cclk_ff  CLKI load: charge drawn through the CLKI pin on a rising edge
*               (first common mode), over VDD, the larger latch's

.include spice/strongarm.spice
.include spice/srlatch.spice

.param vcmsa=1.1 rsa=6.3k

VSUP VDD 0 {vdd}
VGND VSS 0 0

* Clock: 50 ohm source, 60 ps edges, inverted so that the bench inverter's
* output (CLKI) rises at 1 ns and every period after it.
VCK CKS 0 PULSE({vdd} 0 1n 60p 60p {0.5/fclk-60p} {1/fclk})
RCK CKS CKG 50
* Bench clock inverter, one for each latch under test: 1.5/3 um, the
* slice's share of the clock driver's output stage (about 10/20 um for
* seven slices and the encoder).
XMCN2 CKO2 CKG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCP2 CKO2 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN3 CKO3 CKG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCP3 CKO3 CKG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Zero-volt probes of the current into each latch's CLKI pin.
VCKM2 CKO2 CLKI2 0
VCKM3 CKO3 CLKI3 0

* Inputs: common mode vcmsa, each leg +-d/2 from the pattern above
* (values in volts; input changes 0.5 ns after CLKI falls, 50 ps ramps).
VCM CM 0 {vcmsa}
VHP SP CM PWL(0 2.5m 3.5n 2.5m 3.55n -2.5m 7.5n -2.5m 7.55n 2.5m 11.5n 2.5m 11.55n -2.5m 15.5n -2.5m 15.55n 2.5m 19.5n 2.5m 19.55n -2.5m 23.5n -2.5m 23.55n 2.5m 27.5n 2.5m 27.55n -2.5m 31.5n -2.5m 31.55n 10m 35.5n 10m 35.55n -1.5m 39.5n -1.5m 39.55n -10m 43.5n -10m 43.55n 1.5m 47.5n 1.5m 47.55n 10m 51.5n 10m 51.55n -0.5m 55.5n -0.5m 55.55n -10m 59.5n -10m 59.55n 0.5m 63.5n 0.5m 63.55n 10m 67.5n 10m 67.55n -0.15m 71.5n -0.15m 71.55n -10m 75.5n -10m 75.55n 0.15m 79.5n 0.15m 79.55n 10m 83.5n 10m 83.55n -0.05m 87.5n -0.05m 87.55n -10m 91.5n -10m 91.55n 0.05m)
VHN CM SN PWL(0 2.5m 3.5n 2.5m 3.55n -2.5m 7.5n -2.5m 7.55n 2.5m 11.5n 2.5m 11.55n -2.5m 15.5n -2.5m 15.55n 2.5m 19.5n 2.5m 19.55n -2.5m 23.5n -2.5m 23.55n 2.5m 27.5n 2.5m 27.55n -2.5m 31.5n -2.5m 31.55n 10m 35.5n 10m 35.55n -1.5m 39.5n -1.5m 39.55n -10m 43.5n -10m 43.55n 1.5m 47.5n 1.5m 47.55n 10m 51.5n 10m 51.55n -0.5m 55.5n -0.5m 55.55n -10m 59.5n -10m 59.55n 0.5m 63.5n 0.5m 63.55n 10m 67.5n 10m 67.55n -0.15m 71.5n -0.15m 71.55n -10m 75.5n -10m 75.55n 0.15m 79.5n 0.15m 79.55n 10m 83.5n 10m 83.55n -0.05m 87.5n -0.05m 87.55n -10m 91.5n -10m 91.55n 0.05m)
RSP2 SP INP2 {rsa}
RSN2 SN INN2 {rsa}
RSP3 SP INP3 {rsa}
RSN3 SN INN3 {rsa}
* Estimated preamp output capacitance at each latch input.
CPP2 INP2 VSS 20f
CPN2 INN2 VSS 20f
CPP3 INP3 VSS 20f
CPN3 INN3 VSS 20f

* Devices under test: each main latch that a slice uses (spice/strongarm.spice:
* w=2 in slice_k0, slice_k1, slice_k2; w=3 in slice), StrongARM into the SR
* latch, wired as in the slice, each on its own inputs and clock.
XSA2 VDD VSS INP2 INN2 CLKI2 OUTP2 OUTN2 strongarm_w2
XSR2 VDD VSS OUTP2 OUTN2 Q2 QB2 srlatch
XSA3 VDD VSS INP3 INN3 CLKI3 OUTP3 OUTN3 strongarm_w3
XSR3 VDD VSS OUTP3 OUTN3 Q3 QB3 srlatch
* Q load: estimated wire to the encoder, plus a D-input-sized inverter
* (the kit flip-flop's D input is one 0.42 um nfet and one 0.42 um pfet).
CwQL2 Q2 VSS 5f
CwQBL2 QB2 VSS 5f
XMLN2 QL2 Q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP2 QL2 Q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CwQL3 Q3 VSS 5f
CwQBL3 QB3 VSS 5f
XMLN3 QL3 Q3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP3 QL3 Q3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.control
save v(clki2) v(q2) v(inp2) v(inn2) v(clki3) v(q3) v(inp3) v(inn3) v(sp) v(sn) i(vckm2) i(vckm3) v(vdd)
* Pattern in mV, as in the sources above.
compose dpat values 5 (-5) 5 (-5) 5 (-5) 5 (-5) 20 (-3) (-20) 3 20 (-1) (-20) 1 20 (-0.3) (-20) 0.3 20 (-0.1) (-20) 0.1
setplot const
let ok = 1
let tdw = 0
let kickw = 0
let kickdw = 0
let cclk = 0
* Hysteresis probes: pass flags for 3, 1, 0.3 and 0.1 mV (cycles 9/11, 13/15, 17/19, 21/23).
let hp3 = 1
let hp1 = 1
let hp03 = 1
let hp01 = 1
let first = 1
foreach cm 1.05 1.1 1.3 1.5
  alterparam vcmsa=$cm
  reset
  tran 2p 97n 0 20p
  let vdv = v(vdd)
  let vh = vdv[0]/2
  let tper = 4n
  foreach w 2 3
    let tdcm = 0
    let n = 0
    while n lt 24
      let nr = n + 1
      meas tran tck when v(clki$w)=$&vh rise=$&nr > /dev/null
      let tqs = tck + 0.45*tper
      meas tran qs find v(q$w) at=$&tqs > /dev/null
      let dn = const.dpat[n]
      let qexp = dn gt 0
      let qgot = qs gt vh
      let right = qexp eq qgot
      let an = abs(dn)
      if an ge 5
        if right eq 0
          let const.ok = 0
          echo "note: latch w=$w: wrong decision at common mode $cm V, cycle $&n, input $&dn mV"
        end
      end
      if an eq 3
        if right eq 0
          let const.hp3 = 0
        end
      end
      if an eq 1
        if right eq 0
          let const.hp1 = 0
        end
      end
      if an eq 0.3
        if right eq 0
          let const.hp03 = 0
        end
      end
      if an eq 0.1
        if right eq 0
          let const.hp01 = 0
        end
      end
      if n ge 1
        if n le 7
          meas tran tq when v(q$w)=$&vh cross=1 td=$&tck > /dev/null
          let tdn = tq - tck
          if tdn gt tdcm
            let tdcm = tdn
          end
          if tdn gt const.tdw
            let const.tdw = tdn
          end
        end
      end
      if n eq 1
        if const.first eq 1
          let tqa = tck - 0.2n
          let tqb = tck + 1n
          meas tran qck integ i(vckm$w) from=$&tqa to=$&tqb > /dev/null
          let cc = qck/vdv[0]
          if cc gt const.cclk
            let const.cclk = cc
          end
        end
      end
      let n = n + 1
    end
    let tdps = tdcm*1e12
    echo "note: latch w=$w, common mode $cm V, worst decision time $&tdps ps"
    let win = time gt 0.5n
    let kp = vecmax(abs(v(inp$w)-v(sp))*win)
    let kn = vecmax(abs(v(inn$w)-v(sn))*win)
    let kd = vecmax(abs((v(inp$w)-v(inn$w))-(v(sp)-v(sn)))*win)
    if kp gt const.kickw
      let const.kickw = kp
    end
    if kn gt const.kickw
      let const.kickw = kn
    end
    if kd gt const.kickdw
      let const.kickdw = kd
    end
  end
  let const.first = 0
end
* Hysteresis bound from the probe flags (largest first).
let hyst = 20
if ok eq 1
  let hyst = 5
  if hp3 eq 1
    let hyst = 3
    if hp1 eq 1
      let hyst = 1
      if hp03 eq 1
        let hyst = 0.3
        if hp01 eq 1
          let hyst = 0.1
        end
      end
    end
  end
end
let sa_ok = ok
let sa_tdec_ns = tdw*1e9
let sa_hyst_mv = hyst
let sa_kick_mv = kickw*1e3
let sa_kickd_mv = kickdw*1e3
let sa_cclk_ff = cclk*1e15
echo "sa_ok = $&sa_ok"
echo "sa_tdec_ns = $&sa_tdec_ns"
echo "sa_hyst_mv = $&sa_hyst_mv"
echo "sa_kick_mv = $&sa_kick_mv"
echo "sa_kickd_mv = $&sa_kickd_mv"
echo "sa_cclk_ff = $&sa_cclk_ff"
.endc
.end
