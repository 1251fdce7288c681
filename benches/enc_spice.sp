enc_spice: the encoder's kit-cell netlist at transistor level, 250 MHz, with wake-up from PD, both modes
* The generated netlist (spice/encoder.spice) runs on the kit's sky130_fd_sc_hd
* cell netlists. The clock comes through 50 ohm into the macro's own clock
* driver (clkdrv, supplied by signoff), which holds CLKI low in PD, as in the
* ADC. T1..T15 stand for the latch outputs: PWL sources with 100 ps edges
* through 50 ohm, changing 0.8 ns after each rising clock edge at the source
* (the latches' ss_cold decision delay). D0..D3 each drive one kit flip-flop
* D input (sky130_fd_sc_hd__dfxtp_1), the next stage.
*
* 3-bit mode first (MODE4 low): slice m drives T(2m) and the odd T are low;
* the 3-bit code is on D3..D1 and D0 is low. Then MODE4 rises and eight
* 15-bit patterns follow in 4-bit mode.
*
* Timing (source clock rising at 2 ns + k x 4 ns):
*   0-12.5 ns   PD high, CLKI held low, T = 0001111 (code 4, must not show)
*   12.5 ns     PD released while CLK is low; CLKI edge 1 follows the source
*               edge at 14 ns, after the clock driver's delay (0.5 ns at tt)
*   edge 2      the synchroniser lets the first sample in (18 ns)
*   edge 2+i    pattern i applied (0.8 ns later), on D after edge 4+i
* 3-bit patterns i = 0..11 (slices 7..1, on T14 T12 .. T2) and codes:
*   0000000 0, 0000001 1, 0000011 2, 0001111 4, 1111111 7, 0111111 6,
*   0011111 5, 0010111 4 (bubble at slice 4), 0000111 3, 1111111 7, 0000000 0,
*   0000010 1 (bubble at slice 1)
* so every bit of D3..D1 rises and falls at least once, all three together at
* 7 -> 0; pattern 11 holds to edge 15, so edges 16 and 17 read code 1 as well.
*   72.5 ns     MODE4 rises, between edges 15 and 16 (the synchroniser takes it at
*               edges 16 and 17, D is in 4-bit mode from edge 18)
*   edge 16+j   4-bit pattern j applied, on D after edge 18+j
* 4-bit patterns j = 0..7 (T15..T1) and codes:
*   000000000000001 1, 000000011111111 8, 000000001111111 7,
*   111111111111111 15, 000000000000000 0, 000011111111111 11,
*   000000101111111 8 (bubble at T8 under a one at T9), 000000000011111 5
* so every D bit rises and falls, all four together at 15 -> 0.
*
* Prints:
*   enc_ok      1 if D was 0000 in PD and equalled the expected 3-bit code
*               (D0 low), at full rail (below 10% or above 90% of VDD), 3 ns
*               after each of the rising CLKI edges 1-17 (0 for edges 1-3),
*               else 0
*   enc4_ok     1 if D equalled the expected 4-bit code, at full rail, 3 ns
*               after each of the rising CLKI edges 18-25, else 0
*   enc_tpd_ns  worst delay from rising CLKI (50%) to a D bit settled (its
*               final crossing of 90% of VDD rising or 10% falling)
*   enc_edges   rising CLKI edges seen (25 expected)

.include spice/encoder.spice
* The sky130_fd_sc_hd cells named here and in encoder.spice come from the kit's
* std-cell netlist, which signoff includes by its own kit path: no path is written here.

Vdd VDD 0 {vdd}
Vss VSS 0 0

* ---- clock: 250 MHz (the spec's fclk at every corner), 75 ps edges, through 50 ohm ----
* With a 10 ps print step the transient stopped at 72 ns ("timestep too small" on
* this source's falling-edge breakpoint) at tt with {1/fclk} and at ff_hot with these
* literal times; with the 20 ps step below it runs to the end at all four corners.
Vclk CLKs 0 PULSE(0 {vdd} 2n 75p 75p 1.925n 4n)
Rclk CLKs CLK {rsrc}
Xclk VDD VSS CLK PD VSS CLKI CLKIB CLKI4 clkdrv
* the seven StrongARM clock inputs that share CLKI in the ADC, about 25 fF each
Csa CLKI VSS 175f

* ---- power-down: high, released at 12.5 ns with a 100 ps edge, through 50 ohm ----
Vpd PDs 0 PWL(0 {vdd} 12.45n {vdd} 12.55n 0)
Rpd PDs PD {rsrc}

* ---- mode: low (3-bit) to 72.5 ns, then high, 100 ps edge, through 50 ohm ----
Vm4 M4s 0 PWL(0 0 72.45n 0 72.55n {vdd})
Rm4 M4s MODE4 {rsrc}

* ---- latch outputs T1..T15 (see the pattern tables above; slice m on T(2m)) ----
VT1 T1s 0 PWL(0 0 74.8n 0 74.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd})
VT2 T2s 0 PWL(0 {vdd} 18.8n {vdd} 18.9n 0 22.8n 0 22.9n {vdd} 58.8n {vdd} 58.9n 0
+ 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd})
VT3 T3s 0 PWL(0 0 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd})
VT4 T4s 0 PWL(0 {vdd} 18.8n {vdd} 18.9n 0 26.8n 0 26.9n {vdd} 58.8n {vdd} 58.9n 0 62.8n 0 62.9n {vdd}
+ 74.8n {vdd} 74.9n 0 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd})
VT5 T5s 0 PWL(0 0 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd})
VT6 T6s 0 PWL(0 {vdd} 18.8n {vdd} 18.9n 0 30.8n 0 30.9n {vdd} 58.8n {vdd} 58.9n 0
+ 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 102.8n {vdd} 102.9n 0)
VT7 T7s 0 PWL(0 0 78.8n 0 78.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 102.8n {vdd} 102.9n 0)
VT8 T8s 0 PWL(0 {vdd} 18.8n {vdd} 18.9n 0 30.8n 0 30.9n {vdd} 46.8n {vdd} 46.9n 0 54.8n 0 54.9n {vdd} 58.8n {vdd} 58.9n 0
+ 78.8n 0 78.9n {vdd} 82.8n {vdd} 82.9n 0 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 98.8n {vdd} 98.9n 0)
VT9 T9s 0 PWL(0 0 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 102.8n {vdd} 102.9n 0)
VT10 T10s 0 PWL(0 0 34.8n 0 34.9n {vdd} 50.8n {vdd} 50.9n 0 54.8n 0 54.9n {vdd} 58.8n {vdd} 58.9n 0
+ 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 98.8n {vdd} 98.9n 0)
VT11 T11s 0 PWL(0 0 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0 94.8n 0 94.9n {vdd} 98.8n {vdd} 98.9n 0)
VT12 T12s 0 PWL(0 0 34.8n 0 34.9n {vdd} 42.8n {vdd} 42.9n 0 54.8n 0 54.9n {vdd} 58.8n {vdd} 58.9n 0
+ 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0)
VT13 T13s 0 PWL(0 0 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0)
VT14 T14s 0 PWL(0 0 34.8n 0 34.9n {vdd} 38.8n {vdd} 38.9n 0 54.8n 0 54.9n {vdd} 58.8n {vdd} 58.9n 0
+ 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0)
VT15 T15s 0 PWL(0 0 86.8n 0 86.9n {vdd} 90.8n {vdd} 90.9n 0)
RT1 T1s T1 {rsrc}
RT2 T2s T2 {rsrc}
RT3 T3s T3 {rsrc}
RT4 T4s T4 {rsrc}
RT5 T5s T5 {rsrc}
RT6 T6s T6 {rsrc}
RT7 T7s T7 {rsrc}
RT8 T8s T8 {rsrc}
RT9 T9s T9 {rsrc}
RT10 T10s T10 {rsrc}
RT11 T11s T11 {rsrc}
RT12 T12s T12 {rsrc}
RT13 T13s T13 {rsrc}
RT14 T14s T14 {rsrc}
RT15 T15s T15 {rsrc}

* ---- the block ----
Xenc VDD VSS CLKI PD MODE4 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 D0 D1 D2 D3 encoder

* ---- next stage: one kit flip-flop D input on each output (clock parked low) ----
XL0 VSS D0 VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1
XL1 VSS D1 VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfxtp_1
XL2 VSS D2 VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfxtp_1
XL3 VSS D3 VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfxtp_1

.control
save v(vdd) v(clki) v(d0) v(d1) v(d2) v(d3)
tran 20p 113.8n

let vd = v(vdd)[0]
let h  = 0.5 * vd
let lo = 0.1 * vd
let hi = 0.9 * vd
let tt = time
let ck = v(clki)
let a0 = v(d0)
let a1 = v(d1)
let a2 = v(d2)
let a3 = v(d3)
let n  = length(tt)

* expected D3..D0 after rising CLKI edge m = 1..25: the 3-bit codes times 2
* (edges 1-17), then the 4-bit codes (edges 18-25)
compose expv values 0 0 0 0 2 4 8 14 12 10 8 6 14 0 2 2 2 1 8 7 15 0 11 8 5
let nedge_want = length(expv)
let nedge3 = 17

let ok = 1
let ok4 = 1
let edge = 0
let tedge = 0
let tchk = 0
let pending = 0
let pdchecked = 0
let tpd = 0
let i = 1
while i < n
  let tc = tt[i]
  let tp = tt[i-1]
  * rising CLKI edge: 50% crossing, interpolated
  if ck[i-1] < h
    if ck[i] >= h
      let edge = edge + 1
      let tedge = tp + (tc - tp) * (h - ck[i-1]) / (ck[i] - ck[i-1])
      let tchk = tedge + 3e-9
      let pending = 1
    end
  end
  * D in PD, just before release
  if pdchecked = 0
    if tc >= 12.3e-9
      let pdchecked = 1
      if a0[i] > lo
        let ok = 0
      end
      if a1[i] > lo
        let ok = 0
      end
      if a2[i] > lo
        let ok = 0
      end
      if a3[i] > lo
        let ok = 0
      end
    end
  end
  * code check 3 ns after each edge: full rail, and the expected value
  if pending = 1
    if tc >= tchk
      let pending = 0
      let code = 0
      let rail = 1
      if a0[i] > hi
        let code = code + 1
      else
        if a0[i] > lo
          let rail = 0
        end
      end
      if a1[i] > hi
        let code = code + 2
      else
        if a1[i] > lo
          let rail = 0
        end
      end
      if a2[i] > hi
        let code = code + 4
      else
        if a2[i] > lo
          let rail = 0
        end
      end
      if a3[i] > hi
        let code = code + 8
      else
        if a3[i] > lo
          let rail = 0
        end
      end
      let good = rail
      if edge > nedge_want
        let good = 0
      else
        let want = expv[edge-1]
        if code <> want
          let good = 0
          echo "mismatch at edge $&edge: D = $&code, expected $&want"
        end
      end
      if good = 0
        if edge > nedge3
          let ok4 = 0
        else
          let ok = 0
        end
      end
    end
  end
  * settling of each D bit after the last rising edge: its final crossing of
  * 90% of VDD rising or 10% falling, interpolated
  if edge > 0
    let tx = 0
    if a0[i-1] < hi
      if a0[i] >= hi
        let tx = tp + (tc - tp) * (hi - a0[i-1]) / (a0[i] - a0[i-1])
      end
    end
    if a0[i-1] > lo
      if a0[i] <= lo
        let tx = tp + (tc - tp) * (a0[i-1] - lo) / (a0[i-1] - a0[i])
      end
    end
    if a1[i-1] < hi
      if a1[i] >= hi
        let tx = tp + (tc - tp) * (hi - a1[i-1]) / (a1[i] - a1[i-1])
      end
    end
    if a1[i-1] > lo
      if a1[i] <= lo
        let tx = tp + (tc - tp) * (a1[i-1] - lo) / (a1[i-1] - a1[i])
      end
    end
    if a2[i-1] < hi
      if a2[i] >= hi
        let tx = tp + (tc - tp) * (hi - a2[i-1]) / (a2[i] - a2[i-1])
      end
    end
    if a2[i-1] > lo
      if a2[i] <= lo
        let tx = tp + (tc - tp) * (a2[i-1] - lo) / (a2[i-1] - a2[i])
      end
    end
    if a3[i-1] < hi
      if a3[i] >= hi
        let tx = tp + (tc - tp) * (hi - a3[i-1]) / (a3[i] - a3[i-1])
      end
    end
    if a3[i-1] > lo
      if a3[i] <= lo
        let tx = tp + (tc - tp) * (a3[i-1] - lo) / (a3[i-1] - a3[i])
      end
    end
    if tx - tedge > tpd
      let tpd = tx - tedge
    end
  end
  let i = i + 1
end

* a run cut short, or a check never made, fails both
if edge <> nedge_want
  let ok = 0
  let ok4 = 0
end
if pdchecked = 0
  let ok = 0
end
if pending = 1
  let ok4 = 0
end
let enc_tpd_ns = tpd * 1e9
echo "enc_ok = $&ok"
echo "enc4_ok = $&ok4"
echo "enc_tpd_ns = $&enc_tpd_ns"
echo "enc_edges = $&edge"
.endc
.end
