Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked here
with the shortest simulation that shows it. Figures are from ``signoff sim``
on the schematic at the corner named.

1. Power-down current left out the ladder
-----------------------------------------

The plan's adc_pd counted the macro's VDD and the bench's IBIAS source, but
not the references, so a ladder switch wired on in power-down (20 uA from
VREFP) would still pass the 5 uA row. It held for the plan. Fixed in the
bench: ``i_ua`` is now the VDD current plus the IBIAS source's current plus
the magnitude of the VREFP current (VREFP and VREFN are not netted, since
they cancel), and the three parts are printed beside it (``idd_pd_ua``,
``iib_pd_ua``, ``irefp_pd_ua``). With the ladder's switch at PD, the VREFP
part is picoamperes at ff_hot. A planted fault that ties the switch's gate to
VSS comes with the planted faults (signoff/pending).

2. The comparator's .noise run left out the StrongARM
-----------------------------------------------------

A .noise run of the slice with CLKI low sees no StrongARM noise (its tail is
off), and with CLKI high at DC the latch has already regenerated; the bench
would have printed the preamplifier alone. It held for the plan. Fixed in the
bench: comp_noise adds, by root-sum-square, an estimate of the StrongARM's
input-referred noise (its input pair biased as at the start of evaluation,
weighted by its measured integration time), divided by each slice's preamp
gain. At tt the latch gives 0.55 mV at its own input, 0.09 mV at the
comparator input over a gain of 6.3; the total is 0.794 mV against the
0.8 mV row. The latch's figure is printed as ``sa_vn_mv`` beside ``vn_mv``.
