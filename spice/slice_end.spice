* bukflash end slice (4-bit mode, thresholds +-350 mV): the end preamplifier
* (preamp_end, a quarter of the outer variant, off in 3-bit mode), a latch
* and the NAND SR latch. Q = 1 when (INP-INN) > (RP-RN); the +350 mV slice
* takes RP = TH, RN = TL (spice/ladder.spice), the -350 mV one RP = TL,
* RN = TH. CLKI is the 4-bit mode's clock CLKI4 (low in 3-bit mode, so the
* latch sits in reset). Hand-written.
* Latch: the interpolating latch (spice/interp.spice: w=2 a side in two
* halves, half of the main StrongARM) with its A and B halves on the same
* outputs, so it is one latch of half the main latch's size. A full-size
* StrongARM (w=4 a side) on a quarter-scale preamp would weigh four times
* as much on its band as the main latch on the outer variant's; half size
* keeps that ratio at two and the latch's offset at the input about 2 mV
* (interp's estimate), under the preamp's.
*
* Why direct ends (review D5): the extrapolating latch (interp_end) on the
* k = +3 and +2 preamps tripped inside 350 mV by more than 0.25 LSB4 at
* every corner and crossing, and this slice within the ladder's scale error
* (benches/end_trip.sp, signoff/end_trip.toml, extracted slice and slice_k2,
* schematic latches and slice_end, nominal; error from 350 mV in LSB4):
*   corner           extrapolated  direct   corner           extrapolated  direct
*   tt                  -0.332     -0.082   tt_hot_hi_rlo       -0.315     -0.092
*   ss_cold             -0.386     -0.079   ss_hot_lo_rlo       -0.335     -0.093
*   ss_hot              -0.306     -0.071   ss_hot_hi_rlo       -0.323     -0.094
*   ff_hot              -0.314     -0.089   ff_hot_lo_rhi       -0.284     -0.067
*   ss_cold_lo_rlo      -0.423     -0.106   ff_cold_lo_rhi      -0.301     -0.073
*   ss_cold_hi_rlo      -0.402     -0.107   ff_cold_hi_rhi      -0.326     -0.074
*   ff_hot_lo_rlo       -0.320     -0.089   tt_rhi              -0.310     -0.071
*   tt_hot_lo_rlo       -0.326     -0.091   tt_rlo              -0.350     -0.096
* The direct figures are the ladder's scale error with the bench's 50 ohm
* references (within 0.003 LSB4 of V(TH) - V(TL) at every one), which the
* even thresholds share; the extrapolated ones carry it too, and without it
* still read -0.218 to -0.320 (the k = +2 preamp compresses at 150 mV of
* overdrive). docs/failures.md has the runs.
* Offset (the same bench, tt, 12 fixed-seed mismatch samples): 15.9 mV
* sigma (0.32 LSB4), against 10.4 mV for the extrapolated end and 6.6 mV
* for the outer slice: the quarter-area input devices. Not yet settled:
* inputs of larger area at the same quarter current would lower it.
.subckt slice_end VDD VSS INP INN RP RN VBN CLKI Q QB MODE4
XPRE VDD VSS INP INN RP RN VBN OP ON MODE4 preamp_end
XSA VDD VSS OP ON OP ON CLKI Q QB interp
.ends slice_end
